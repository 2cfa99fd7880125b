"""Supply power of the logic alone on transistors, with its registers in monitoring."""

import os
from pathlib import Path

from diecal import ngspice, waveforms

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl.spice"
DUAL_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl_dual.spice"
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = ("TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEARCH TH_EN DONE ALARM CMP_CLK SER "
           "REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF BIAS_EN").split()
LOW_INPUTS = "lvl0 lvl1 lvl2 lvl3 retrim retrim_period0 retrim_period1 cmp".split()
DUAL_OUTPUTS = (["TRIM%d" % bit for bit in range(14)] + ["SEARCH", "TH_EN", "DONE", "ALARM0", "ALARM1", "CMP_CLK",
                                                         "SER0", "SER1"]
                + ["REF%d" % bit for bit in range(8)] + ["ATT%d" % bit for bit in range(8)] + ["OFF0", "OFF1", "BIAS_EN"])
DUAL_LOW_INPUTS = ["lvl%d" % bit for bit in range(8)] + "retrim retrim_period0 retrim_period1 cmp0 cmp1".split()

# The logic reaches monitoring after the reset release, the settle wait and the search.
# Those cycles run at 10 MHz to save run time; the power is taken over 1 MHz cycles after.
FAST_PERIOD_NS = 100.0
FAST_CYCLES = 20
SLOW_CYCLES = 3
# In monitoring with no sample and the re-trim off, no register changes, so every 1 MHz cycle
# draws the same charge. The dual logic is therefore averaged over one cycle only, a third of the
# single logic's window, and the single logic's first cycle alone checks that cycle against its three.
DUAL_SLOW_CYCLES = 1
EDGE_NS = 1.0
RELEASE_NS = 200.0


def clock_points(vdd, slow_cycles=SLOW_CYCLES):
    """PWL points of the clock, and the window of whole slow cycles to average over."""
    points = [(0.0, 0.0)]
    moment = RELEASE_NS + 300.0
    for _ in range(FAST_CYCLES):
        points += [(moment, 0.0), (moment + EDGE_NS, vdd), (moment + FAST_PERIOD_NS / 2, vdd),
                   (moment + FAST_PERIOD_NS / 2 + EDGE_NS, 0.0)]
        moment += FAST_PERIOD_NS
    window_start = moment + 500.0
    moment = window_start
    for _ in range(slow_cycles + 1):
        points += [(moment, 0.0), (moment + EDGE_NS, vdd), (moment + 500.0, vdd), (moment + 500.0 + EDGE_NS, 0.0)]
        moment += 1000.0
    window = (window_start + 1000.0, window_start + 1000.0 * (slow_cycles + 1))
    return points, window


def deck(settings, data_file, dual=False):
    netlist, name, outputs, lows, slow_cycles = ((DUAL_SPICE, "diecal_ctrl_dual", DUAL_OUTPUTS, DUAL_LOW_INPUTS,
                                                  DUAL_SLOW_CYCLES) if dual else
                                                 (LOGIC_SPICE, "diecal_ctrl", OUTPUTS, LOW_INPUTS, SLOW_CYCLES))
    if not netlist.is_file():
        raise ngspice.SimulationError("the logic's netlist %s is missing; run make all" % netlist)
    vdd = settings["vdd"]
    points, window = clock_points(vdd, slow_cycles)
    pwl = " ".join("%gn %.4f" % point for point in points)
    loads = "\n".join("Xload_%s load_%s %s vdd 0 sg13g2_inv_1" % (output.lower(), output.lower(), output.lower())
                      for output in outputs)
    resistors = "\n".join("R%s low_source %s 50" % (line.replace("retrim_period", "period"), line)
                          for line in lows)
    text = """logic power in monitoring
%(includes)s* Both integration methods have stopped this run with "timestep too small" at a fast clock
* edge, as the kit flip-flops often do in ngspice 45: Gear with the first logic, the trapezoidal
* rule once the re-trim's registers came in (1.95 us at tt). Gear runs the present logic through.
* KLU solves the 1,600-transistor matrix in about two thirds of Sparse's time, with the same time
* points and power (1.3156 uW at tt both ways); KLU with reltol 1e-3 stopped at 1.0 us.
.options method=gear reltol=1e-4 klu

Vsupply vdd 0 {vdd}
Vlevel vdd_level 0 {vdd}

* clock, enable and bias ready through 50 ohm; no alarm, level 0, re-trim off
Vclk clk_source 0 pwl(%(pwl)s)
Rclk clk_source clk 50
Ven en_source 0 {vdd}
Ren en_source en 50
Vok ok_source 0 pwl(0 0 %(release)gn 0 %(release_top)gn {vdd})
Rok ok_source bias_ok 50
Vlow low_source 0 0
%(resistors)s

Xctrl clk en bias_ok %(lows)s %(outputs)s vdd 0 %(name)s

* each output loaded by a kit gate, as the bridges' inverters load it in the channel
%(loads)s

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(done) i(vsupply)
tran 10n %(stop)gn 0 10n
wrdata %(data)s v(clk) v(done) i(vsupply)
.endc
.end
""" % {"includes": ngspice.include_lines(settings, netlist, os.path.expandvars(CELL_FILE)),
       "pwl": pwl, "release": RELEASE_NS, "release_top": RELEASE_NS + EDGE_NS, "resistors": resistors,
       "lows": " ".join(lows), "name": name, "outputs": " ".join(output.lower() for output in outputs), "loads": loads,
       "stop": window[1] + 10.0, "data": data_file}
    return text, window


def cycle_powers(wave, vdd, window):
    """Supply power over each whole 1 MHz cycle of the window, in W."""
    start, stop = (moment * 1e-9 for moment in window)
    cycles = int(round((stop - start) / 1e-6))
    if cycles < 1 or abs(stop - start - cycles * 1e-6) > 1e-12:
        raise ngspice.SimulationError("the power window of %g to %g s is not whole 1 MHz cycles" % (start, stop))
    if waveforms.value_at(wave["time"], wave["done"], start) < vdd / 2:
        raise ngspice.SimulationError("the logic was not monitoring when its power was taken")
    return [-vdd * waveforms.average(wave["time"], wave["supply"], start + 1e-6 * cycle, start + 1e-6 * (cycle + 1))
            for cycle in range(cycles)]


def spread_pct(powers):
    """Largest difference of one cycle's power from the mean of all, in % of the mean."""
    if not powers:
        raise ValueError("no cycles")
    mean = sum(powers) / len(powers)
    if not mean > 0:
        raise ValueError("the mean power %g W is not positive" % mean)
    return 100 * max(abs(power - mean) for power in powers) / mean


def measure(settings, dual=False):
    """The logic's supply power over each whole 1 MHz cycle once DONE is high, in W."""
    name = "logic_power_dual" if dual else "logic_power"
    data_file = name + ".data"
    text, window = deck(settings, data_file, dual)
    ngspice.run(text, settings["dir"], name)
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, ["clk", "done", "supply"])
    return cycle_powers(wave, settings["vdd"], window)
