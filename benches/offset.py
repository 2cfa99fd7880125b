"""Offset before trim of one mismatch sample: the front end's levels, then the comparator by bisection."""

import argparse
import os
import re
from pathlib import Path

from benches.model import comparator_bench
from diecal import afe, ngspice, noise, search
from model import diecal_model as model

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_FILE = ROOT / "circuits" / "detector.sp"
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TEMPERATURES = (-40.0, 85.0)
SUPPLIES = (1.08, 1.32)
# Eight decisions resolve the turnover to 0.06 mV, under half the comparator's own noise.
PROBES = 8
SPAN_V = 16e-3
# The probe is static until its clock edge, so the edge comes early.
EDGE_NS = 5.0
READ_NS = 40.0
CODES = (64, 63, 65)
# each bit's cascode carries its whole current to OUTP or OUTN
BIT_PROBE = "@n.xafe.xdac.xmk%d.nsg13_lv_nmos[ids]"


def source_impedance(path=DETECTOR_FILE):
    """Instance parameters of the detector's load resistor and filter capacitor on OUTP."""
    text = Path(path).read_text()
    found = {}
    for name, kind in (("XRLP", "rppd"), ("XCFP", "cap_cmim")):
        match = re.search(r"^%s\s.*?\s%s\s+([^;]*?)\s*(;.*)?$" % (name, kind), text, re.M)
        if not match or "w=" not in match.group(1) or "l=" not in match.group(1):
            raise ValueError("%s has no %s line %s with w= and l=" % (path, kind, name))
        found[kind] = match.group(1)
    return found


def other_temperature(temperature):
    """The far end of the temperature range from the run's own temperature."""
    return max(TEMPERATURES, key=lambda end: abs(end - temperature))


def other_supply(vdd):
    """The far end of the supply range from the run's own supply."""
    return max(SUPPLIES, key=lambda end: abs(end - vdd))


def conditions(vdd, temperature, drift):
    """The run's own condition, and with drift the far ends of both ranges, each with its prefix."""
    found = [("", temperature, vdd)]
    if drift:
        found.append(("moved_", other_temperature(temperature), other_supply(vdd)))
    return found


def probe_circuit(impedance):
    """A comparator fed from two sources through copies of the detector's load and filter, then
    one from plain sources for the noise."""
    return """
.if (phase == 3)
""" + comparator_bench("0") + """.endif
.if (phase == 2)
Vprobe_supply probe_vdd 0 {vdd}
Vprobe_p probe_p_source 0 0
Vprobe_n probe_n_source 0 0
XRprobe_p probe_p_source probe_p 0 rppd %(rppd)s
XRprobe_n probe_n_source probe_n 0 rppd %(rppd)s
XCprobe_p probe_p 0 cap_cmim %(cap_cmim)s
XCprobe_n probe_n 0 cap_cmim %(cap_cmim)s
Vprobe_clk probe_clk_source 0 pwl(0 {vdd} 1 {vdd})
Rprobe_clk probe_clk_source probe_clk_drive 50
Xprobe_clk probe_clk probe_clk_drive probe_vdd 0 sg13g2_inv_1
Xprobe probe_n probe_p probe_clk probe_q probe_vdd 0 comparator
Xprobe_load probe_load probe_q probe_vdd 0 sg13g2_inv_1
* decision watch, as the front end's: rises about 3 ns after the latch splits with Q at a rail
Bprobe_watch probe_watch 0 v = ((min(v(xprobe.xa), v(xprobe.xb)) < 0.4*v(probe_vdd)) && (max(v(xprobe.xa), v(xprobe.xb)) > 0.9*v(probe_vdd)) && ((v(probe_q) < 0.1*v(probe_vdd)) || (v(probe_q) > 0.9*v(probe_vdd)))) ? 1 : 0
Rprobe_watch probe_watch probe_watch_late 1k
Cprobe_watch probe_watch_late 0 1p
.endif
""" % impedance


def front_end_levels(vdd, prefix, bits=False, with_noise=False):
    """OUTP - OUTN at code 64 and its neighbours with the attenuator off and SEARCH low, and with
    bits the bits' currents at each code.

    With with_noise, code 64 comes last and the output noise analysis solves its operating point,
    which the run keeps and reads, so that a sample solves three operating points and not four
    (each takes 2 to 4 CPU-seconds at -40 C with the detector bias in the circuit).
    """
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.hold("SEARCH", 0, vdd)
    # At reltol 1e-4 and the default vntol of 1 uV the end point of an operating point scattered
    # by up to 1.2 uV, which the superposition check would see, so these points are solved tighter.
    text += "set numdgt=10\noption reltol=1e-5 vntol=1e-8\n"
    for code in (63, 65, 64) if with_noise else CODES:
        text += "let trial = %d\n" % code + afe.hold_code("trial", vdd)
        if with_noise and code == 64:
            text += noise.detector_output_noise(keep_op=True)
        else:
            text += "op\n"
        text += "let vdiff_at = v(xafe.outp) - v(xafe.outn)\n"
        # print keeps ten digits where echo keeps six, which the superposition check needs
        text += "let %svdiff_%d = vdiff_at\nprint %svdiff_%d\n" % (prefix, code, prefix, code)
        if code == 64:
            text += "let %soutp_keep = v(xafe.outp)\nlet %soutn_keep = v(xafe.outn)\n" % (prefix, prefix)
            text += 'echo "%soutp_64 = $&%soutp_keep"\necho "%soutn_64 = $&%soutn_keep"\n' % ((prefix,) * 4)
        if bits:
            for bit in range(7):
                name = "bit_current_%d_%d" % (code, bit)
                text += "let %s = %s\nprint %s\n" % (name, BIT_PROBE % bit, name)
        text += "destroy all\n"
    if with_noise:
        text += "save xafe.outp xafe.outn\n"
    return text + "option reltol=1e-4 vntol=1e-6\n"


def bisection(vdd, prefix):
    """OUTP - OUTN at which the comparator turns over, from PROBES decisions.

    The probe's INP is the OUTN side. CMP high means OUTN is above OUTP by more than the
    comparator's own offset, so a decision high moves the turnover above the trial. The steps
    stay at 100 ps, because with steps of up to 1 ns the latch stayed balanced on its unstable
    point after a 1.6 mV decision in three samples of 120.
    """
    return ("let low = -%(span)g\n"
            "let high = %(span)g\n"
            "let common = (%(prefix)soutp_keep + %(prefix)soutn_keep)/2\n"
            "let probe = 0\n"
            "while probe < %(probes)d\n"
            "  let middle = (low + high)/2\n"
            "  let volts = common + middle/2\n"
            "  alter vprobe_p dc = $&volts\n"
            "  let volts = common - middle/2\n"
            "  alter vprobe_n dc = $&volts\n"
            "  alter @vprobe_clk[pwl] = [ 0 %(vdd).4f %(edge)gn %(vdd).4f %(edge_top)gn 0 ]\n"
            "  tran 100p %(stop)gn 0 100p\n"
            "  let last = length(v(probe_q)) - 1\n"
            "  let q = v(probe_q)[last]\n"
            "  let xa = v(xprobe.xa)[last]\n"
            "  let xb = v(xprobe.xb)[last]\n"
            "%(integration)s"
            "  destroy all\n"
            '  echo "%(prefix)sdecision $&middle $&q $&xa $&xb"\n'
            "  if q gt %(half).4f\n"
            "    let low = middle\n"
            "  else\n"
            "    let high = middle\n"
            "  end\n"
            "  let probe = probe + 1\n"
            "end\n"
            "let turnover = (low + high)/2\n"
            'echo "%(prefix)sturnover = $&turnover"\n'
            % {"span": SPAN_V / 2, "prefix": prefix, "probes": PROBES, "vdd": vdd, "edge": EDGE_NS,
               "edge_top": EDGE_NS + 0.05, "stop": EDGE_NS + READ_NS, "half": vdd / 2,
               "integration": "".join("  " + line + "\n" for line in
                                      noise.integration_time("xprobe", "probe_clk", vdd, "tint").splitlines())})


def control(vdd, temperature, drift):
    runs = conditions(vdd, temperature, drift)
    names = ["trial", "rest", "k", "level", "volts", "vdiff_at", "low", "high", "common", "middle",
             "probe", "last", "q", "xa", "xb", "turnover"]
    names += [prefix + side for prefix, _, _ in runs for side in ("outp_keep", "outn_keep")]
    names += ["detector_noise", "comparator_noise_uv"] + noise.NAMES
    text = "set num_threads=1\nsave xafe.outp xafe.outn\n" + "".join("let %s = 0\n" % name for name in names)
    for prefix, run_temperature, supply in runs:
        text += "option temp=%g\nalter vsupply dc = %g\n" % (run_temperature, supply)
        text += front_end_levels(supply, prefix, bits=not prefix, with_noise=not prefix)

    # the comparator alone, at the levels that the front end gave
    text += "alterparam phase = 2\nreset\nsave probe_q probe_clk xprobe.xa xprobe.xb xprobe.dp probe_watch_late\n"
    # each decision stops once the latch has split, not at the full read
    text += "stop when v(probe_watch_late) > 0.95\n"
    # the run's own condition last, so that the noise below starts from its last decision
    for prefix, run_temperature, supply in reversed(runs):
        text += "option temp=%g\nalter vprobe_supply dc = %g\n" % (run_temperature, supply)
        text += bisection(supply, prefix)

    # decision noise at the run's own condition, with the probe's last integration time
    # A separate phase keeps the noise comparator out of the probe's transients.
    text += "alterparam phase = 3\nreset\nsave all\noption temp=%g\nalter vnoise_supply dc = %g\n" % (temperature, vdd)
    text += noise.input_noise("xdut", "vinp", "vclkdc", vdd, "tint", "comparator_noise_uv")
    return text


def deck(settings, drift):
    cells = os.path.expandvars(CELL_FILE)
    return ("offset before trim\n"
            + ngspice.include_lines(settings, afe.AFE_FILE, cells)
            + ".param phase = 1\n" + afe.OPTIONS + "\n"
            + ".if (phase == 1)\n" + afe.testbench(settings["vdd"]) + ".endif\n"
            + probe_circuit(source_impedance())
            + ".control\n" + control(settings["vdd"], settings["temp"], drift) + ".endc\n.end\n")


def decisions(text, vdd, prefix=""):
    """The bisection's decisions, each checked for a latch that has decided."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == prefix + "decision":
            try:
                middle, q, xa, xb = (float(word) for word in words[1:])
            except ValueError:
                raise ngspice.SimulationError("garbled decision line: %s" % line)
            if not afe.latch_decided(xa, xb, vdd):
                raise ngspice.SimulationError("the comparator had not decided at %.3f mV (XA %.3f V, XB %.3f V)"
                                              % (1e3 * middle, xa, xb))
            found.append((middle, int(q > vdd / 2)))
    if len(found) != PROBES:
        raise ngspice.SimulationError("the bisection printed %d decisions, not %d" % (len(found), PROBES))
    return found


def offset_from(result, prefix=""):
    """Offset at code 64 referred to the detector outputs, and the trim step from 64 to 65, in mV.

    A set trim bit lowers OUTP, so the step is OUTP - OUTN at code 64 less that at 65.
    The step from 63 to 64 carries every bit over and shows the array's mismatch instead.
    """
    step = result[prefix + "vdiff_64"] - result[prefix + "vdiff_65"]
    if step <= 0:
        raise ngspice.SimulationError("the trim step is %g V, not positive" % step)
    turnover = result[prefix + "turnover"]
    if abs(turnover) >= SPAN_V / 2 * (1 - 2.0 ** -PROBES):
        raise ngspice.SimulationError("the comparator's turnover lies at the edge of the +/-%g mV bisection"
                                      % (1e3 * SPAN_V / 2))
    return 1e3 * (result[prefix + "vdiff_64"] - turnover), 1e3 * step


def dac_from(result):
    """The sample's DAC from its bits' currents at code 64, and its superposition error in uV.

    A set bit sinks its current from OUTP, so the level falls by k I for a transresistance k.
    Each bit's current is read at every code, because it moves a little with the output levels.
    From 63 to 65 bits 6 and 0 are set and bits 0 to 5 cleared, which gives k, and the weights
    are k times the currents at 64. The error is the step from 63 to 64 that k and the currents
    predict, less the one measured.
    """
    def currents(code):
        values = [abs(result["bit_current_%d_%d" % (code, bit)]) for bit in range(7)]
        if not all(value > 0 for value in values):
            raise ngspice.SimulationError("a bit of the DAC carries no current at code %d: %s" % (code, values))
        return values

    low, middle, high = currents(63), currents(64), currents(65)
    carried = high[6] + high[0] - sum(low[:6])
    if not carried > 0:
        raise ngspice.SimulationError("bit 6 carries no more than bits 1 to 5 together")
    ohms = (result["vdiff_63"] - result["vdiff_65"]) / carried
    if not ohms > 0:
        raise ngspice.SimulationError("OUTP - OUTN rises from 63 to 65, so the bits do not sink from OUTP")
    weights = [1e3 * ohms * current for current in middle]
    predicted_v = ohms * (middle[6] - sum(low[:6]))
    error_uv = 1e6 * (predicted_v - (result["vdiff_63"] - result["vdiff_64"]))
    return search.Dac(weights), error_uv


def seed():
    """The sample's own seed, which also draws its decision noise."""
    text = os.environ.get("SIGNOFF_SEED", "")
    if not text.isdigit():
        raise ngspice.SimulationError("SIGNOFF_SEED is %r, not a seed" % text)
    return int(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true",
                        help="also measure with the draw held at the far ends of temperature and supply")
    arguments = parser.parse_args()
    settings = ngspice.signoff_environment()
    vdd, temperature = settings["vdd"], settings["temp"]
    output = ngspice.run(deck(settings, arguments.drift), settings["dir"], "offset")
    runs = conditions(vdd, temperature, arguments.drift)
    names = [prefix + name for prefix, _, _ in runs
             for name in ("vdiff_64", "vdiff_63", "vdiff_65", "outp_64", "outn_64", "turnover")]
    names += ["bit_current_%d_%d" % (code, bit) for code in CODES for bit in range(7)]
    result = ngspice.require(ngspice.figures(output), names)
    for prefix, _, supply in runs:
        decisions(output, supply, prefix)
    offset_mv, step_mv = offset_from(result)
    own = ngspice.require(ngspice.figures(output), ["detector_noise_uv", "comparator_noise_uv"])
    noise_mv = model.decision_noise_mv(own["comparator_noise_uv"], own["detector_noise_uv"])
    # the search unit is one DAC unit, half the sample's step (trim_levels and the model
    # bench measure it, 0.375 to 0.381 mV over the corners)
    sample_seed = seed()
    dac, superposition_uv = dac_from(result)
    trim = model.noisy_trim(offset_mv, dac, step_mv / 2, noise_mv, sample_seed)
    linear = model.noisy_trim(offset_mv, step_mv, step_mv / 2, noise_mv, sample_seed)
    print("comparator_offset_mv = %.4f" % (-1e3 * result["turnover"]))
    print("detector_offset_mv = %.4f" % (1e3 * result["vdiff_64"]))
    print("step_mv = %.4f" % step_mv)
    print("midscale_step_mv = %.4f" % (1e3 * (result["vdiff_63"] - result["vdiff_64"])))
    print("offset_mv = %.4f" % offset_mv)
    print("bit weights %s mV, mean step %.4f mV, the step from 63 to 64 that they predict %.3f uV off"
          % (", ".join("%.4f" % weight for weight in dac.weights_mv), dac, superposition_uv))
    print("superposition_uv = %.3f" % superposition_uv)
    print("carry_step_error_lsb = %.4f" % search.carry_step_error_lsb(dac))
    print("comparator_noise_uv = %.1f" % own["comparator_noise_uv"])
    print("detector_noise_uv = %.1f" % own["detector_noise_uv"])
    print("the model's trim of this offset with the sample's own DAC, with noise in every decision drawn "
          "from seed %d" % sample_seed)
    print("with a linear DAC of the 64 to 65 step: code %d, residual in use %.4f mV" % (linear.code, linear.in_use_mv))
    print("trim_code = %d" % trim.code)
    print("static_residual_mv = %.4f" % trim.residual_mv)
    print("residual_mv = %.4f" % trim.in_use_mv)
    if arguments.drift:
        moved_mv, _ = offset_from(result, "moved_")
        print("offset at %g C and %g V, then at %g C and %g V with the draw held"
              % (temperature, vdd, other_temperature(temperature), other_supply(vdd)))
        print("drift_mv = %.4f" % (moved_mv - offset_mv))


if __name__ == "__main__":
    ngspice.bench("offset", main)
