"""Supply power of the logic alone on transistors, with its registers in monitoring."""

import os
from pathlib import Path

from diecal import ngspice, waveforms

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl.spice"
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUTS = ("TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEARCH TH_EN DONE ALARM CMP_CLK SER "
           "REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF BIAS_EN").split()

# The logic reaches monitoring after the reset release, the settle wait and the search.
# Those cycles run at 10 MHz to save run time; the power is taken over 1 MHz cycles after.
FAST_PERIOD_NS = 100.0
FAST_CYCLES = 20
SLOW_CYCLES = 3
EDGE_NS = 1.0
RELEASE_NS = 200.0


def clock_points(vdd):
    """PWL points of the clock, and the window of whole slow cycles to average over."""
    points = [(0.0, 0.0)]
    moment = RELEASE_NS + 300.0
    for _ in range(FAST_CYCLES):
        points += [(moment, 0.0), (moment + EDGE_NS, vdd), (moment + FAST_PERIOD_NS / 2, vdd),
                   (moment + FAST_PERIOD_NS / 2 + EDGE_NS, 0.0)]
        moment += FAST_PERIOD_NS
    window_start = moment + 500.0
    moment = window_start
    for _ in range(SLOW_CYCLES + 1):
        points += [(moment, 0.0), (moment + EDGE_NS, vdd), (moment + 500.0, vdd), (moment + 500.0 + EDGE_NS, 0.0)]
        moment += 1000.0
    window = (window_start + 1000.0, window_start + 1000.0 * (SLOW_CYCLES + 1))
    return points, window


def deck(settings, data_file):
    if not LOGIC_SPICE.is_file():
        raise ngspice.SimulationError("the logic's netlist %s is missing; run make all" % LOGIC_SPICE)
    vdd = settings["vdd"]
    points, window = clock_points(vdd)
    pwl = " ".join("%gn %.4f" % point for point in points)
    loads = "\n".join("Xload_%s load_%s %s vdd 0 sg13g2_inv_1" % (name.lower(), name.lower(), name.lower())
                      for name in OUTPUTS)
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
Rlvl0 low_source lvl0 50
Rlvl1 low_source lvl1 50
Rlvl2 low_source lvl2 50
Rlvl3 low_source lvl3 50
Rretrim low_source retrim 50
Rperiod0 low_source retrim_period0 50
Rperiod1 low_source retrim_period1 50
Rcmp low_source cmp 50

Xctrl clk en bias_ok lvl0 lvl1 lvl2 lvl3 retrim retrim_period0 retrim_period1 cmp %(outputs)s vdd 0 diecal_ctrl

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
""" % {"includes": ngspice.include_lines(settings, LOGIC_SPICE, os.path.expandvars(CELL_FILE)),
       "pwl": pwl, "release": RELEASE_NS, "release_top": RELEASE_NS + EDGE_NS,
       "outputs": " ".join(name.lower() for name in OUTPUTS), "loads": loads,
       "stop": window[1] + 10.0, "data": data_file}
    return text, window


def measure(settings):
    """The logic's supply power over whole 1 MHz cycles once DONE is high, in W."""
    data_file = "logic_power.data"
    text, window = deck(settings, data_file)
    ngspice.run(text, settings["dir"], "logic_power")
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, ["clk", "done", "supply"])
    start, stop = (moment * 1e-9 for moment in window)
    if waveforms.value_at(wave["time"], wave["done"], start) < settings["vdd"] / 2:
        raise ngspice.SimulationError("the logic was not monitoring when its power was taken")
    return -settings["vdd"] * waveforms.average(wave["time"], wave["supply"], start, stop)
