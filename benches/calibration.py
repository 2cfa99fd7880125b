"""Calibration of the whole channel from EN, with the logic's gate-level netlist in Icarus."""

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from benches import logic_power as logic_share
from diecal import afe, ngspice, waveforms
from diecal.states import control_words

ROOT = Path(__file__).resolve().parent.parent
LOGIC_VVP = ROOT / "build" / "rtl" / "diecal_ctrl_cosim.vvp"
DUAL_VVP = ROOT / "build" / "rtl" / "diecal_ctrl_dual_cosim.vvp"
CHANNEL_FILES = [ROOT / "circuits" / "diecal_afe.sp", ROOT / "circuits" / "diecal_channel.sp"]
DUAL_FILES = [ROOT / "circuits" / "diecal_afe.sp", ROOT / "circuits" / "diecal_afe60.sp",
              ROOT / "circuits" / "diecal_dual.sp"]
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# shim vectors, most significant bit first
LOGIC_INPUTS = ["CLK", "EN", "BIAS_OK", "LVL3", "LVL2", "LVL1", "LVL0", "RETRIM", "RETRIM_PERIOD1", "RETRIM_PERIOD0",
                "CMP"]
LOGIC_OUTPUTS = (["TRIM%d" % bit for bit in range(6, -1, -1)]
                 + ["SEARCH", "TH_EN", "DONE", "ALARM", "CMP_CLK", "SER", "REF3", "REF2", "REF1", "REF0",
                    "ATT3", "ATT2", "ATT1", "ATT0", "OFF", "BIAS_EN"])
PORTS = ("CLK EN BIAS_OK LVL0 LVL1 LVL2 LVL3 RETRIM RETRIM_PERIOD0 RETRIM_PERIOD1 CMP TRIM0 TRIM1 TRIM2 TRIM3 "
         "TRIM4 TRIM5 TRIM6 SEARCH TH_EN DONE ALARM CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF BIAS_EN "
         "VDD VSS")


@dataclass(frozen=True)
class Logic:
    """A logic block as the deck co-simulates it: its subcircuit, shim vectors and ports."""

    name: str
    image: Path
    inputs: list
    outputs: list
    ports: str


SINGLE = Logic("diecal_ctrl", LOGIC_VVP, LOGIC_INPUTS, LOGIC_OUTPUTS, PORTS)


def dual_logic():
    """diecal_ctrl with CHANNELS = 2: channel 0 is the 24 GHz front end, channel 1 the 60 GHz one."""
    def lines(name, width):
        return ["%s%d" % (name, bit) for bit in range(width)]

    inputs = (["CLK", "EN", "BIAS_OK"] + lines("LVL", 8)[::-1] + ["RETRIM", "RETRIM_PERIOD1", "RETRIM_PERIOD0"]
              + lines("CMP", 2)[::-1])
    outputs = (lines("TRIM", 14)[::-1] + ["SEARCH", "TH_EN", "DONE"] + lines("ALARM", 2)[::-1] + ["CMP_CLK"]
               + lines("SER", 2)[::-1] + lines("REF", 8)[::-1] + lines("ATT", 8)[::-1] + lines("OFF", 2)[::-1]
               + ["BIAS_EN"])
    ports = (["CLK", "EN", "BIAS_OK"] + lines("LVL", 8) + ["RETRIM", "RETRIM_PERIOD0", "RETRIM_PERIOD1"]
             + lines("CMP", 2) + lines("TRIM", 14) + ["SEARCH", "TH_EN", "DONE"] + lines("ALARM", 2) + ["CMP_CLK"]
             + lines("SER", 2) + lines("REF", 8) + lines("ATT", 8) + lines("OFF", 2) + ["BIAS_EN", "VDD", "VSS"])
    return Logic("diecal_ctrl_dual", DUAL_VVP, inputs, outputs, " ".join(ports))


EN_US = 1.0
STOP_US = EN_US + 48.0
CLOCK_US = 1.0
SETTLE_BAND_V = 0.19e-3
MONITOR_CYCLES = 4
MONITOR_US = 6.6
EDGE_NS = 20.0
READ_NS = 40.0

WAVES = ["en", "clk", "bias_ok", "search", "done", "alarm", "outp", "outn", "supply"] + ["trim%d" % bit for bit in range(7)]
SAVED = ["v(en)", "v(clk)", "v(xchan.bias_ok)", "v(xchan.search)", "v(done)", "v(alarm)",
         "v(xchan.xafe.outp)", "v(xchan.xafe.outn)", "i(vsupply)"] + ["v(xchan.trim%d)" % bit for bit in range(7)]


def logic(vvp, block=SINGLE):
    """The logic's place in diecal_channel: Icarus behind bridges, or held lines for the check.

    Every output goes through a pair of kit inverters on the channel's supply, so the
    analog blocks see transistor edges, and every input carries a kit gate as its load.
    """
    digital_in = ["d_%s" % name.lower() for name in block.inputs]
    digital_out = ["d_%s" % name.lower() for name in block.outputs]
    bridged = ["b_%s" % name.lower() for name in block.outputs]
    lines = [".subckt %s %s" % (block.name, block.ports),
             ".if (logic_on == 1)",
             ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})",
             ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
             '.model ctrl_logic d_cosim simulation="ivlng" sim_args=["%s"]' % vvp,
             "Ain [%s] [%s] to_logic" % (" ".join(block.inputs), " ".join(digital_in)),
             "Alogic [%s] [%s] ctrl_logic" % (" ".join(digital_in), " ".join(digital_out)),
             "Aout [%s] [%s] from_logic" % (" ".join(digital_out), " ".join(bridged)),
             ".else"]
    # the check holds every line from a source in place of the bridges
    for name, node in zip(block.outputs, bridged):
        lines.append("Vhold_%s %s VSS pwl(0 0 1 0)" % (name.lower(), node))
    lines.append(".endif")
    for name, node in zip(block.outputs, bridged):
        lines.append("Xdrive_%s %s_n %s VDD VSS sg13g2_inv_1" % (name.lower(), name, node))
        lines.append("Xout_%s %s %s_n VDD VSS sg13g2_inv_1" % (name.lower(), name, name))
    for name in block.inputs:
        lines.append("Xload_%s %s_load %s VDD VSS sg13g2_inv_1" % (name.lower(), name, name))
    lines.append(".ends %s" % block.name)
    return "\n".join(lines) + "\n"


# Parts of the whole-channel testbench that the re-trim bench shares
SUPPLY_AND_EN = """
* supply settled, EN raised once
Vsupply vdd 0 {vdd}
Ven en_source 0 pwl(0 0 %(en)gu 0 %(en_top)gu {vdd})
Ren en_source en 50
"""

LEVEL_0 = """
* level 0
Vlvl lvl_source 0 0
Rlvl0 lvl_source lvl0 50
Rlvl1 lvl_source lvl1 50
Rlvl2 lvl_source lvl2 50
Rlvl3 lvl_source lvl3 50
"""

PADS = """
* pad and wire capacitance of the bench's sources
Cpad_en en 0 50f
Cpad_clk clk 0 50f
Cpad_vref vref 0 50f
Cpad_rfin rfin 0 50f
"""

CHANNEL = """
Xchan rfin vref clk en retrim retrim_period0 retrim_period1 lvl0 lvl1 lvl2 lvl3 done alarm vdd 0 diecal_channel

* next-stage loads
Xload_done done_load done vdd 0 sg13g2_inv_1
Xload_alarm alarm_load alarm vdd 0 sg13g2_inv_1
"""


def testbench():
    return (SUPPLY_AND_EN + """
* reference and RF port, no sample during calibration
Vvref vref_source 0 0.6
Rvref vref_source vref 50
Rrf rfin 0 50

* 1 MHz clock through 50 ohm, 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 50
""" + LEVEL_0 + """
* re-trim off, shortest period
Vretrim retrim_source 0 0
Rretrim retrim_source retrim 50
Rperiod0 retrim_source retrim_period0 50
Rperiod1 retrim_source retrim_period1 50
""" + PADS + CHANNEL) % {"en": EN_US, "en_top": EN_US + 0.002}


def hold(name, level, vdd, instance="xchan"):
    return "alter @v.%s.xctrl.vhold_%s[pwl] = [ 0 %.4f 1 %.4f ]\n" % (instance, name.lower(), level * vdd, level * vdd)


def check_control(vdd):
    """Decisions of the channel's own comparator at the neighbours of the logic's final code.

    The logic is replaced by held lines in the search's state (attenuator off, SEARCH
    low at code 64 as before the search, then high at the two codes). The comparator
    fires from an operating point at each code and is read READ_NS after its edge,
    together with its latch nodes, so an undecided latch is seen.
    """
    words = control_words()["off"]
    text = "alterparam logic_on = 0\nreset\n"
    text += "alter @ven[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    for name, level in sorted(words.items()):
        text += hold(name, level, vdd)
    for name, level in (("TH_EN", 0), ("BIAS_EN", 1), ("DONE", 0), ("ALARM", 0)):
        text += hold(name, level, vdd)
    # code 64 first with SEARCH low, the state that the search started from
    text += hold("SEARCH", 0, vdd)
    text += ("save xchan.xafe.outp xchan.xafe.outn xchan.cmp xchan.xafe.xcmp.xa xchan.xafe.xcmp.xb\n"
             "let probe = 0\n"
             "while probe < 3\n"
             "  if probe eq 1\n"
             "    " + hold("SEARCH", 1, vdd) +
             "  end\n"
             "  let trial = check_codes[probe]\n"
             "  let rest = trial\n")
    for bit in range(7):
        text += ("  let volts = %.4f*(rest - 2*floor(rest/2))\n"
                 "  alter @v.xchan.xctrl.vhold_trim%d[pwl] = [ 0 $&volts 1 $&volts ]\n"
                 "  let rest = floor(rest/2)\n" % (vdd, bit))
    text += ("  alter @v.xchan.xctrl.vhold_cmp_clk[pwl] = [ 0 0 %(edge)gn 0 %(edge_top)gn %(vdd).4f ]\n"
             "  tran 100p %(stop)gn 0 100p\n"
             "  let last = length(v(xchan.cmp)) - 1\n"
             "  let q = v(xchan.cmp)[last]\n"
             "  let xa = v(xchan.xafe.xcmp.xa)[last]\n"
             "  let xb = v(xchan.xafe.xcmp.xb)[last]\n"
             "  let vdiff = v(xchan.xafe.outp)[0] - v(xchan.xafe.outn)[0]\n"
             '  echo "check$&probe code $&trial q $&q xa $&xa xb $&xb vdiff $&vdiff"\n'
             "  destroy all\n"
             "  let probe = probe + 1\n"
             "end\n"
             % {"vdd": vdd, "edge": EDGE_NS, "edge_top": EDGE_NS + 0.05, "stop": EDGE_NS + READ_NS})
    return text


def control(vdd, data_file):
    text = ("set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            "let check_codes = vector(3)\n"
            "let probe = 0\nlet trial = 0\nlet rest = 0\nlet volts = 0\n"
            "let last = 0\nlet q = 0\nlet xa = 0\nlet xb = 0\nlet vdiff = 0\nlet code_final = 0\n"
            "save %s\n" % " ".join(SAVED))
    # The run stops MONITOR_US after DONE, or at STOP_US when DONE never comes.
    text += "stop when v(done) > %.4f\n" % (vdd / 2)
    text += "tran 20n %gu 0 50n\n" % STOP_US
    text += ("let t_end = time[length(time)-1] + %gu\n"
             "delete all\n"
             "stop when time > $&t_end\n"
             "resume\n" % MONITOR_US)
    text += "wrdata %s %s\n" % (data_file, " ".join(SAVED))
    text += "let code_final = 0\n"
    for bit in range(7):
        text += "let code_final = code_final + %d*(v(xchan.trim%d)[length(v(xchan.trim%d))-1] gt %.4f)\n" % (
            2 ** bit, bit, bit, vdd / 2)
    text += 'echo "final_code = $&code_final"\n'
    # codes 64, final - 1 and final + 1, clamped to the range; the final code's own decision
    # decides nothing about the code
    text += ("let check_codes[0] = 64\n"
             "let check_codes[1] = code_final - 1\n"
             "let check_codes[2] = code_final + 1\n"
             "if code_final < 1\n  let check_codes[1] = 0\nend\n"
             "if code_final > 126\n  let check_codes[2] = 127\nend\n")
    text += "destroy all\n"
    return text + check_control(vdd)


def deck(settings, data_file):
    image = ngspice.logic_image(LOGIC_VVP, settings["dir"])
    cells = os.path.expandvars(CELL_FILE)
    return ("calibration from enable\n"
            + ngspice.include_lines(settings, *CHANNEL_FILES, cells)
            + ".param logic_on = 1\n"
            + ".options method=gear reltol=1e-4 klu\n"
            + logic(image) + testbench()
            + ".control\n" + control(settings["vdd"], data_file) + ".endc\n.end\n")


def checks(text, vdd, label="check", count=3):
    """The decisions of the check at codes 64, final - 1 and final + 1."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(label) and len(words) == 11:
            try:
                values = dict(zip(words[1::2], (float(word) for word in words[2::2])))
            except ValueError:
                raise ngspice.SimulationError("garbled check line: %s" % line)
            found.append(values)
    if len(found) != count:
        raise ngspice.SimulationError("the check printed %d decisions, not %d" % (len(found), count))
    for values in found:
        if not afe.latch_decided(values["xa"], values["xb"], vdd):
            raise ngspice.SimulationError("the comparator had not decided at code %d (XA %.3f V, XB %.3f V)"
                                          % (values["code"], values["xa"], values["xb"]))
        values["decision"] = int(values["q"] > vdd / 2)
    return found


def timing(wave, vdd):
    """Times from EN of BIAS_OK, the search and DONE, and the settling before the search."""
    half = vdd / 2
    time = wave["time"]
    t_en = waveforms.first_crossing(time, wave["en"], half)
    t_ok = waveforms.first_crossing(time, wave["bias_ok"], half, after=t_en)
    t_search = waveforms.first_crossing(time, wave["search"], half, after=t_ok)
    t_done = waveforms.first_crossing(time, wave["done"], half, after=t_search)
    difference = wave["outp"] - wave["outn"]
    start_level = waveforms.value_at(time, difference, t_search)
    settled = waveforms.settle_time(time, difference, start_level, SETTLE_BAND_V, t_ok, t_search)
    return {"en": t_en, "ok": t_ok, "search": t_search, "done": t_done, "settled": settled,
            "start_level": start_level}


def monitoring_power(wave, vdd, t_done, cycles=MONITOR_CYCLES):
    """Supply power over whole clock cycles of monitoring, starting at the second rising edge after DONE."""
    time = wave["time"]
    edges = [moment for moment in waveforms.crossings(time, wave["clk"], vdd / 2) if moment > t_done]
    if len(edges) < cycles + 2:
        raise ngspice.SimulationError("the run ends %d clock edges after DONE" % len(edges))
    start, stop = edges[1], edges[1 + cycles]
    return -vdd * waveforms.average(time, wave["supply"], start, stop), (start, stop)


# Both channels on the shared logic
# Each band's name and its channel of the logic, whose per-channel words take slices 7 and 4 bits wide.
BANDS = (("24", 0), ("60", 1))
# The run stops two decisions after DONE. In the first dual run at tt the four monitoring cycles
# that the single channel averages agreed within 0.0002 uW, so the dual one averages one cycle.
DUAL_MONITOR_US = 2.6
DUAL_MONITOR_CYCLES = 1

DUAL_WAVES = ["en", "clk", "bias_ok", "search", "done", "alarm24", "alarm60", "outp24", "outn24", "outp60", "outn60",
              "supply"] + ["trim%d" % bit for bit in range(14)]
DUAL_SAVED = (["v(en)", "v(clk)", "v(xdual.bias_ok)", "v(xdual.search)", "v(done)", "v(alarm24)", "v(alarm60)"]
              + ["v(xdual.xafe%s.%s)" % (band, node) for band, _ in BANDS for node in ("outp", "outn")]
              + ["i(vsupply)"] + ["v(xdual.trim%d)" % bit for bit in range(14)])

DUAL_CIRCUIT = """
* reference, both RF ports terminated, no sample during calibration
Vvref vref_source 0 0.6
Rvref vref_source vref 50
Rrf24 rfin24 0 50
Rrf60 rfin60 0 50

* 1 MHz clock through 50 ohm, 2 ns edges
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 50

* level 0 on both channels
Vlvl lvl_source 0 0
%(levels)s

* re-trim off, shortest period
Vretrim retrim_source 0 0
Rretrim retrim_source retrim 50
Rperiod0 retrim_source retrim_period0 50
Rperiod1 retrim_source retrim_period1 50

* pad and wire capacitance of the bench's sources
Cpad_en en 0 50f
Cpad_clk clk 0 50f
Cpad_vref vref 0 50f
Cpad_rfin24 rfin24 0 50f
Cpad_rfin60 rfin60 0 50f

Xdual rfin24 rfin60 vref clk en retrim retrim_period0 retrim_period1 %(level_nodes)s done alarm24 alarm60 vdd 0
+ diecal_dual

* next-stage loads
Xload_done done_load done vdd 0 sg13g2_inv_1
Xload_alarm24 alarm24_load alarm24 vdd 0 sg13g2_inv_1
Xload_alarm60 alarm60_load alarm60 vdd 0 sg13g2_inv_1
"""


def dual_testbench():
    nodes = ["lvl%s_%d" % (band, bit) for band, _ in BANDS for bit in range(4)]
    levels = "\n".join("Rlvl%s lvl_source %s 50" % (node[3:], node) for node in nodes)
    return (SUPPLY_AND_EN % {"en": EN_US, "en_top": EN_US + 0.002}
            + DUAL_CIRCUIT % {"levels": levels, "level_nodes": " ".join(nodes)})


def channel_line(name, channel):
    """A per-channel line of the shared logic, such as REF2 of channel 1 (REF6)."""
    widths = {"SER": 1, "OFF": 1, "ALARM": 1, "REF": 4, "ATT": 4, "TRIM": 7}
    base = name.rstrip("0123456789")
    bit = int(name[len(base):] or 0)
    return "%s%d" % (base, widths[base] * channel + bit)


def dual_check_control(vdd):
    """Both comparators at the neighbours of their own final codes, fired by the shared CMP_CLK.

    As in the single channel's check, the logic gives way to held lines in the search's state,
    with each channel's trim word at its own trial code.
    """
    def held(name, level):
        return hold(name, level, vdd, "xdual")

    text = "alterparam logic_on = 0\nreset\n"
    text += "alter @ven[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    for _, channel in BANDS:
        for name, level in sorted(control_words()["off"].items()):
            text += held(channel_line(name, channel), level)
        text += held(channel_line("ALARM", channel), 0)
    for name, level in (("TH_EN", 0), ("BIAS_EN", 1), ("DONE", 0), ("SEARCH", 0)):
        text += held(name, level)
    text += "save %s\n" % " ".join("xdual.xafe%s.%s" % (band, node) for band, _ in BANDS
                                    for node in ("outp", "outn", "xcmp.xa", "xcmp.xb"))
    text += "save %s\n" % " ".join("xdual.cmp%s" % band for band, _ in BANDS)
    text += ("let probe = 0\n"
             "while probe < 3\n"
             "  if probe eq 1\n"
             "    " + held("SEARCH", 1) +
             "  end\n")
    for band, channel in BANDS:
        text += "  let trial = check_codes%s[probe]\n  let rest = trial\n" % band
        for bit in range(7):
            text += ("  let volts = %.4f*(rest - 2*floor(rest/2))\n"
                     "  alter @v.xdual.xctrl.vhold_trim%d[pwl] = [ 0 $&volts 1 $&volts ]\n"
                     "  let rest = floor(rest/2)\n" % (vdd, 7 * channel + bit))
    text += ("  alter @v.xdual.xctrl.vhold_cmp_clk[pwl] = [ 0 0 %(edge)gn 0 %(edge_top)gn %(vdd).4f ]\n"
             "  tran 100p %(stop)gn 0 100p\n"
             % {"vdd": vdd, "edge": EDGE_NS, "edge_top": EDGE_NS + 0.05, "stop": EDGE_NS + READ_NS})
    for band, _ in BANDS:
        node = "xdual.xafe%s" % band
        text += ("  let trial = check_codes%(band)s[probe]\n"
                 "  let last = length(v(xdual.cmp%(band)s)) - 1\n"
                 "  let q = v(xdual.cmp%(band)s)[last]\n"
                 "  let xa = v(%(node)s.xcmp.xa)[last]\n"
                 "  let xb = v(%(node)s.xcmp.xb)[last]\n"
                 "  let vdiff = v(%(node)s.outp)[0] - v(%(node)s.outn)[0]\n"
                 '  echo "check%(band)s_$&probe code $&trial q $&q xa $&xa xb $&xb vdiff $&vdiff"\n'
                 % {"band": band, "node": node})
    text += ("  destroy all\n"
             "  let probe = probe + 1\n"
             "end\n")
    return text


def dual_control(vdd, data_file):
    text = ("set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            "let probe = 0\nlet trial = 0\nlet rest = 0\nlet volts = 0\n"
            "let last = 0\nlet q = 0\nlet xa = 0\nlet xb = 0\nlet vdiff = 0\n")
    for band, _ in BANDS:
        text += "let check_codes%s = vector(3)\nlet code%s = 0\n" % (band, band)
    text += "save %s\n" % " ".join(DUAL_SAVED)
    text += "stop when v(done) > %.4f\n" % (vdd / 2)
    text += "tran 20n %gu 0 50n\n" % STOP_US
    text += ("let t_end = time[length(time)-1] + %gu\n"
             "delete all\n"
             "stop when time > $&t_end\n"
             "resume\n" % DUAL_MONITOR_US)
    text += "wrdata %s %s\n" % (data_file, " ".join(DUAL_SAVED))
    for band, channel in BANDS:
        for bit in range(7):
            node = "xdual.trim%d" % (7 * channel + bit)
            text += "let code%s = code%s + %d*(v(%s)[length(v(%s))-1] gt %.4f)\n" % (
                band, band, 2 ** bit, node, node, vdd / 2)
        text += 'echo "final_code_%s = $&code%s"\n' % (band, band)
        # codes 64, final - 1 and final + 1, clamped to the range
        text += ("let check_codes%(b)s[0] = 64\n"
                 "let check_codes%(b)s[1] = code%(b)s - 1\n"
                 "let check_codes%(b)s[2] = code%(b)s + 1\n"
                 "if code%(b)s < 1\n  let check_codes%(b)s[1] = 0\nend\n"
                 "if code%(b)s > 126\n  let check_codes%(b)s[2] = 127\nend\n" % {"b": band})
    text += "destroy all\n"
    return text + dual_check_control(vdd)


def dual_deck(settings, data_file):
    block = dual_logic()
    image = ngspice.logic_image(block.image, settings["dir"])
    cells = os.path.expandvars(CELL_FILE)
    # KLU took the run at ff_cold from 417 to 318 CPU-seconds with the same codes and decisions.
    return ("calibration of both channels from enable\n"
            + ngspice.include_lines(settings, *DUAL_FILES, cells)
            + ".param logic_on = 1\n"
            + ".options method=gear reltol=1e-4 klu\n"
            + logic(image, block) + dual_testbench()
            + ".control\n" + dual_control(settings["vdd"], data_file) + ".endc\n.end\n")


def code_fault(final_code, below, above):
    """0 when the final code cancels its comparator's offset within one step, else 1.

    A set bit lowers OUTP and CMP high means OUTP is below OUTN, so the turnover lies between
    the codes where CMP is low below the final code and high above it.
    """
    if final_code in (0, 127):
        return 1
    if (below["code"], above["code"]) != (final_code - 1, final_code + 1):
        raise ngspice.SimulationError("the check ran at codes %d and %d, not beside the final code %d"
                                      % (below["code"], above["code"], final_code))
    return int(below["decision"] != 0 or above["decision"] != 1)


def dual_main(settings, logic_power_at):
    vdd = settings["vdd"]
    data_file = "calibration_dual.data"
    output = ngspice.run(dual_deck(settings, data_file), settings["dir"], "calibration_dual")
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, DUAL_WAVES)
    found = ngspice.require(ngspice.figures(output), ["final_code_%s" % band for band, _ in BANDS])

    us = 1e6
    faults = {}
    times = None
    for band, _ in BANDS:
        final_code = int(found["final_code_" + band])
        times = timing(dict(wave, outp=wave["outp" + band], outn=wave["outn" + band]), vdd)
        probes = checks(output, vdd, "check%s_" % band, 3)
        print("settle_us_%s = %.3f" % (band, (times["settled"] - times["en"]) * us))
        print("trim_code_%s = %d" % (band, final_code))
        print("offset_steps_%s = %d" % (band, final_code - 64))
        print("start_vdiff_mv_%s = %.4f" % (band, 1e3 * times["start_level"]))
        print("check_vdiff_mv_%s = %.4f" % (band, 1e3 * probes[0]["vdiff"]))
        if abs(probes[0]["vdiff"] - times["start_level"]) > SETTLE_BAND_V:
            raise ngspice.SimulationError("channel %s: OUTP - OUTN at code 64 was %.3f mV when the search started "
                                          "and %.3f mV settled, so the search started unsettled"
                                          % (band, 1e3 * times["start_level"], 1e3 * probes[0]["vdiff"]))
        below, above = probes[1], probes[2]
        print("check %s: CMP %d at code %d, %d at code %d"
              % (band, below["decision"], below["code"], above["decision"], above["code"]))
        faults[band] = code_fault(final_code, below, above)
        print("code_fault_%s = %d" % (band, faults[band]))

    print("bias_ok_us = %.3f" % ((times["ok"] - times["en"]) * us))
    print("search_start_us = %.3f" % ((times["search"] - times["en"]) * us))
    print("done_us = %.3f" % ((times["done"] - times["en"]) * us))
    alarm_peak = max(max(level for moment, level in zip(wave["time"], wave["alarm" + band]) if moment >= times["done"])
                     for band, _ in BANDS)

    if logic_power_at == settings["corner"]:
        power, _ = monitoring_power(wave, vdd, times["done"], DUAL_MONITOR_CYCLES)
        print("analog_monitor_power_uw = %.3f" % (power * us))
        cycles = logic_share.measure_held(settings, dual=True)
        logic_power = sum(cycles) / len(cycles)
        print("logic_monitor_power_uw = %.3f" % (logic_power * us))
        print("monitor_power_uw = %.3f" % ((power + logic_power) * us))

    if any(faults.values()):
        print("a final code does not cancel its comparator's offset within one step, so no cycle count is given")
    elif alarm_peak > vdd / 2:
        print("ALARM rose after DONE with no RF, so no cycle count is given")
    else:
        print("cal_cycles = %.3f" % ((times["done"] - times["en"]) / (CLOCK_US / us)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--logic-power-at", metavar="CORNER",
                        help="at this corner, also run the logic on transistors for its share of the monitoring power")
    parser.add_argument("--dual", action="store_true", help="both channels on the shared logic (diecal_dual)")
    arguments = parser.parse_args()
    settings = ngspice.signoff_environment()
    if arguments.dual:
        dual_main(settings, arguments.logic_power_at)
        return
    vdd = settings["vdd"]
    data_file = "calibration.data"
    output = ngspice.run(deck(settings, data_file), settings["dir"], "calibration")
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, WAVES)
    final_code = int(ngspice.require(ngspice.figures(output), ["final_code"])["final_code"])
    times = timing(wave, vdd)
    probes = checks(output, vdd)

    us = 1e6
    print("bias_ok_us = %.3f" % ((times["ok"] - times["en"]) * us))
    print("settle_us = %.3f" % ((times["settled"] - times["en"]) * us))
    print("search_start_us = %.3f" % ((times["search"] - times["en"]) * us))
    print("done_us = %.3f" % ((times["done"] - times["en"]) * us))
    print("trim_code = %d" % final_code)
    print("offset_steps = %d" % (final_code - 64))

    # the check's operating point at code 64 must be the state that the search started from
    difference = probes[0]["vdiff"] - times["start_level"]
    print("start_vdiff_mv = %.4f" % (1e3 * times["start_level"]))
    print("check_vdiff_mv = %.4f" % (1e3 * probes[0]["vdiff"]))
    if abs(difference) > SETTLE_BAND_V:
        raise ngspice.SimulationError("OUTP - OUTN at code 64 was %.3f mV when the search started and %.3f mV "
                                      "settled, so the search started unsettled"
                                      % (1e3 * times["start_level"], 1e3 * probes[0]["vdiff"]))

    below, above = probes[1], probes[2]
    print("check: CMP %d at code %d, %d at code %d"
          % (below["decision"], below["code"], above["decision"], above["code"]))
    alarm_peak = max(level for moment, level in zip(wave["time"], wave["alarm"]) if moment >= times["done"])
    power, _ = monitoring_power(wave, vdd, times["done"])
    print("analog_monitor_power_uw = %.3f" % (power * us))

    if arguments.logic_power_at == settings["corner"]:
        cycles = logic_share.measure_held(settings)
        logic_power = sum(cycles) / len(cycles)
        print("logic_monitor_power_uw = %.3f" % (logic_power * us))
        print("monitor_power_uw = %.3f" % ((power + logic_power) * us))

    # a set bit lowers OUTP and CMP high means OUTP is below OUTN, so the turnover lies
    # between the codes where CMP is low below it and high above it
    if final_code in (0, 127):
        print("the search ended at code %d, at the end of the trim range, so no cycle count is given" % final_code)
    elif below["decision"] != 0 or above["decision"] != 1:
        print("the final code %d does not cancel the offset within one step, so no cycle count is given"
              % final_code)
    elif alarm_peak > vdd / 2:
        print("ALARM rose after DONE with no RF, so no cycle count is given")
    else:
        print("cal_cycles = %.3f" % ((times["done"] - times["en"]) / (CLOCK_US / us)))


if __name__ == "__main__":
    ngspice.bench("calibration", main)
