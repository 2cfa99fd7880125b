# diecal_ctrl: the 1 MHz CLK, with every register on its falling edge

current_design diecal_ctrl

set period 1000.0
create_clock -name CLK -period $period [get_ports CLK]

# drivers and loads
# CLK, EN, LVL and the re-trim lines come from the sensor's digital control. CMP and BIAS_OK
# come from the comparator latch and the bias block, which we take as weak as the smallest buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK EN LVL[*] RETRIM RETRIM_PERIOD[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CMP BIAS_OK}]

# We take each output's load as a few minimum gates in the analog blocks and 200 um of wire.
set_load 0.02 [all_outputs]

# comparator decision
# The comparator decides 4 to 21 ns after the rising edge of CMP_CLK, and the logic reads CMP
# on the next falling edge.
set_input_delay -clock CLK -max 25.0 [get_ports CMP]
set_input_delay -clock CLK -min 4.0 [get_ports CMP]

# asynchronous inputs
set asynchronous [get_ports {EN BIAS_OK LVL[*] RETRIM RETRIM_PERIOD[*]}]
set_input_delay -clock CLK -max 0.0 $asynchronous
set_input_delay -clock CLK -min 0.0 $asynchronous

# EN, BIAS_OK, LVL and the re-trim lines are asynchronous to CLK, so their setup check only
# bounds the delay inside the block and they get no hold check.
set_false_path -hold -from $asynchronous

# outputs
# Every output must settle within 20 ns of the falling edge, so the DAC and the detector keep
# 480 ns of the half period before the comparator fires on the rising edge.
set_output_delay -clock CLK -max [expr {$period / 2 - 20.0}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
