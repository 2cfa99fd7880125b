# Timing of the routed logic at one corner with the sign-off derate, and its antenna check

foreach name {LIBERTY ODB SPEF SDC DERATE_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "ERROR: $name is not set"
    exit 1
  }
}

foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# The flow extracts with the platform's one set of OpenRCX rules, so both corners see the
# same nominal parasitics.
read_spef $::env(SPEF)

# derate on cells and nets, clock and data paths alike
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
write_sdc -no_timestamp $::env(DERATE_SDC)

# worst paths and design rules
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# antennas of the final route
check_antennas

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
