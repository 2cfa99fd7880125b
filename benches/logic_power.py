"""Supply power of the logic alone on transistors, with its registers in monitoring."""

import os
import subprocess
from pathlib import Path

from diecal import ngspice, waveforms

ROOT = Path(__file__).resolve().parent.parent
LOGIC_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl.spice"
DUAL_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl_dual.spice"
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_VERILOG = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
                "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
FLOP = "sg13g2_dfrbpq_1"
OUTPUTS = ("TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEARCH TH_EN DONE ALARM CMP_CLK SER "
           "REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF BIAS_EN").split()
LOW_INPUTS = "lvl0 lvl1 lvl2 lvl3 retrim retrim_period0 retrim_period1 cmp".split()
DUAL_OUTPUTS = (["TRIM%d" % bit for bit in range(14)] + ["SEARCH", "TH_EN", "DONE", "ALARM0", "ALARM1", "CMP_CLK",
                                                         "SER0", "SER1"]
                + ["REF%d" % bit for bit in range(8)] + ["ATT%d" % bit for bit in range(8)] + ["OFF0", "OFF1", "BIAS_EN"])
DUAL_LOW_INPUTS = ["lvl%d" % bit for bit in range(8)] + "retrim retrim_period0 retrim_period1 cmp0 cmp1".split()

# In monitoring with no sample and the re-trim off, no register changes, so every 1 MHz cycle
# draws the same charge. The held-state run below therefore averages one cycle, after one cycle
# for the start to settle.
HELD_SETTLE_CYCLES = 1
HELD_CYCLES = 1
EDGE_NS = 1.0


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


# Monitoring from held register states
# The dual logic on transistors stopped with "timestep too small" at a 10 MHz edge of the search,
# at 1.15 us on KLU and 1.25 us on Sparse, after about 5 CPU-minutes each. So the registers are
# started in their monitoring states instead: Icarus runs the same netlist, with the SPICE names,
# to DONE, and each flip-flop's output and master latch get that state as an initial condition.
# With the clock low the master latch holds and the slave is transparent.

def cells_of(netlist_text, cell_ports):
    """Each instance of a subcircuit netlist as (name, cell, {pin: net}), and the header's ports."""
    header = None
    instances = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            header = fields[2:]
        elif fields[0].upper().startswith("X"):
            cell = fields[-1]
            if cell not in cell_ports or len(cell_ports[cell]) != len(fields) - 2:
                raise ngspice.SimulationError("instance %s of %s does not match the kit's cell" % (fields[0], cell))
            instances.append((fields[0], cell, dict(zip(cell_ports[cell], fields[1:-1]))))
    if header is None or not instances:
        raise ngspice.SimulationError("no subcircuit with instances in the logic's netlist")
    return header, instances


def kit_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def state_bench(header, instances, inputs):
    """A Verilog bench of the netlist under its SPICE names that prints every flip-flop's output at DONE.

    The inputs not named in inputs stay low. EN is high, BIAS_OK rises between clock edges, and
    the 1 MHz clock runs 25 cycles, past DONE.
    """
    supplies = ("VDD", "VSS")
    nets = sorted({net for _, _, pins in instances for pin, net in pins.items() if pin not in supplies}
                  | set(header) - set(supplies))
    lines = ["`timescale 1ns/1ps", "module logic_states;"]
    lines += ["    reg %s = 1'b0;" % name for name in inputs]
    lines += ["    wire %s;" % net for net in nets if net not in inputs]
    for name, cell, pins in instances:
        connections = ", ".join(".%s(%s)" % (pin, net) for pin, net in pins.items() if pin not in supplies)
        lines.append("    %s %s (%s);" % (cell, name, connections))
    flops = [(name, pins["Q"]) for name, cell, pins in instances if cell == FLOP]
    lines += ["    always #500 CLK = ~CLK;",
              "    initial begin",
              "        EN = 1'b1;",
              "        #1250 BIAS_OK = 1'b1;",
              "        #25000;",
              '        $display("DONE %b", DONE);']
    lines += ['        $display("flop %s %%b", %s);' % (name, net) for name, net in flops]
    lines += ['        $display("port %s %%b", %s);' % (port, port) for port in header if port.startswith("TRIM")]
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines), flops


def read_states(text, flops):
    """Each flip-flop's output and each TRIM line (0 or 1) from the bench's lines; DONE must be high."""
    found = {}
    trims = {}
    done = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "DONE":
            done = fields[1]
        elif len(fields) == 3 and fields[0] in ("flop", "port"):
            if fields[2] not in ("0", "1"):
                raise ngspice.SimulationError("%s %s is %s at DONE" % (fields[0], fields[1], fields[2]))
            (found if fields[0] == "flop" else trims)[fields[1]] = int(fields[2])
    if done != "1":
        raise ngspice.SimulationError("the logic's netlist did not reach DONE in Icarus (DONE %s)" % done)
    missing = [name for name, _ in flops if name not in found]
    if missing:
        raise ngspice.SimulationError("no state for the flip-flops %s" % ", ".join(missing[:5]))
    return found, trims


def monitoring_states(netlist, folder, inputs):
    """Every flip-flop's instance, output net and state once DONE is high, from Icarus."""
    cell_file = os.path.expandvars(CELL_FILE)
    header, instances = cells_of(Path(netlist).read_text(), kit_ports(cell_file))
    text, flops = state_bench(header, instances, inputs)
    folder = Path(folder)
    bench = folder / "logic_states.v"
    bench.write_text(text)
    image = folder / "logic_states.vvp"
    models = [os.path.expandvars(path) for path in CELL_VERILOG]
    for command in (["iverilog", "-o", str(image), "-s", "logic_states", str(bench)] + models, ["vvp", "-n", str(image)]):
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        if run.returncode != 0:
            raise ngspice.SimulationError("%s failed: %s" % (command[0], (run.stdout + run.stderr)[-2000:]))
    states, trims = read_states(run.stdout, flops)
    return [(name, net, states[name]) for name, net in flops], trims


def initial_conditions(flops, ports, vdd):
    """.ic lines that start each flip-flop in its state: Q, and the master latch at its inverse."""
    lines = []
    for name, net, state in flops:
        node = net.lower() if net in ports else "xctrl.%s" % net.lower()
        lines.append(".ic v(%s)=%.4f v(xctrl.%s.net6)=%.4f" % (node, state * vdd, name.lower(), (1 - state) * vdd))
    return "\n".join(lines)


def held_deck(settings, data_file, dual=False):
    """The logic in monitoring from held states: one settling 1 MHz cycle, then the averaged one."""
    netlist, name, outputs, lows = ((DUAL_SPICE, "diecal_ctrl_dual", DUAL_OUTPUTS, DUAL_LOW_INPUTS) if dual else
                                    (LOGIC_SPICE, "diecal_ctrl", OUTPUTS, LOW_INPUTS))
    if not netlist.is_file():
        raise ngspice.SimulationError("the logic's netlist %s is missing; run make all" % netlist)
    vdd = settings["vdd"]
    inputs = ["CLK", "EN", "BIAS_OK"] + [line.upper() for line in lows]
    flops, trims = monitoring_states(netlist, settings["dir"], inputs)
    ports = [line.upper() for line in outputs]
    cycles = HELD_SETTLE_CYCLES + HELD_CYCLES
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = 500.0 + 1000.0 * cycle
        points += [(rise, 0.0), (rise + EDGE_NS, vdd), (rise + 500.0, vdd), (rise + 500.0 + EDGE_NS, 0.0)]
    window = (500.0 + 1000.0 * HELD_SETTLE_CYCLES, 500.0 + 1000.0 * cycles)
    pwl = " ".join("%gn %.4f" % point for point in points)
    loads = "\n".join("Xload_%s load_%s %s vdd 0 sg13g2_inv_1" % (output.lower(), output.lower(), output.lower())
                      for output in outputs)
    resistors = "\n".join("R%s low_source %s 50" % (line.replace("retrim_period", "period"), line) for line in lows)
    text = """logic power in monitoring from held register states
%(includes)s.options method=gear reltol=1e-4 klu

Vsupply vdd 0 {vdd}

* clock through 50 ohm, low at the start; enable and bias ready; no alarm, level 0, re-trim off
Vclk clk_source 0 pwl(%(pwl)s)
Rclk clk_source clk 50
Vhigh high_source 0 {vdd}
Ren high_source en 50
Rok high_source bias_ok 50
Vlow low_source 0 0
%(resistors)s

Xctrl clk en bias_ok %(lows)s %(outputs)s vdd 0 %(name)s

* each output loaded by a kit gate, as the bridges' inverters load it in the channel
%(loads)s

* every flip-flop in its state at DONE
%(ic)s

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(done) i(vsupply) %(trims)s
tran 10n %(stop)gn 0 10n
wrdata %(data)s v(clk) v(done) i(vsupply)
%(echo)s
.endc
.end
""" % {"includes": ngspice.include_lines(settings, netlist, os.path.expandvars(CELL_FILE)), "pwl": pwl,
       "resistors": resistors, "lows": " ".join(lows), "name": name,
       "outputs": " ".join(output.lower() for output in outputs), "loads": loads,
       "ic": initial_conditions(flops, ports, vdd), "stop": window[1] + 10.0, "data": data_file,
       "trims": " ".join("v(%s)" % output.lower() for output in outputs if output.startswith("TRIM")),
       "echo": "\n".join('let level = v(%s)[length(v(%s)) - 1]\necho "%s_end = $&level"'
                         % (output.lower(), output.lower(), output.lower())
                         for output in outputs if output.startswith("TRIM"))}
    if sorted(trims) != sorted(output for output in outputs if output.startswith("TRIM")):
        raise ngspice.SimulationError("Icarus printed the TRIM lines %s" % ", ".join(sorted(trims)))
    return text, window, {trim.lower(): state for trim, state in trims.items()}


def measure_held(settings, dual=False):
    """The logic's supply power over each averaged 1 MHz cycle in monitoring, from held states, in W."""
    name = "logic_power_held_dual" if dual else "logic_power_held"
    data_file = name + ".data"
    text, window, expected = held_deck(settings, data_file, dual)
    output = ngspice.run(text, settings["dir"], name)
    found = ngspice.require(ngspice.figures(output), ["%s_end" % trim for trim in expected])
    moved = [trim for trim, state in expected.items() if (found[trim + "_end"] > settings["vdd"] / 2) != bool(state)]
    if moved:
        raise ngspice.SimulationError("the held states did not hold: %s moved" % ", ".join(moved))
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, ["clk", "done", "supply"])
    powers = cycle_powers(wave, settings["vdd"], window)
    if waveforms.value_at(wave["time"], wave["done"], window[1] * 1e-9) < settings["vdd"] / 2:
        raise ngspice.SimulationError("DONE fell during the held-state run")
    return powers
