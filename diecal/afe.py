"""Testbench around the analog front end, and the ngspice control code that drives it."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from diecal.states import control_words

ROOT = Path(__file__).resolve().parent.parent
AFE_FILE = ROOT / "circuits" / "diecal_afe.sp"
CELL_FILE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
HELD_LINES = (["SER"] + ["REF%d" % i for i in range(4)] + ["ATT%d" % i for i in range(4)] + ["OFF"]
              + ["D%d" % i for i in range(7)] + ["TH_EN", "SEARCH", "EN"])
CARRIER_HZ = 24e9
SOURCE_OHMS = 50.0
RF_STEP_PS = 3
SAMPLE_NS = 5.0


@dataclass(frozen=True)
class Band:
    """A front end, its subcircuit, its carrier and the fixed step of its carrier windows."""
    name: str
    file: Path
    subckt: str
    carrier_hz: float
    rf_step_ps: float
    prewarp: bool = False

    @property
    def source_hz(self):
        """Frequency of the RF source. With prewarp it lies below the carrier, so that the trapezoidal
        rule's frequency warping at the band's step puts every linear part of the circuit at the carrier."""
        if not self.prewarp:
            return self.carrier_hz
        step = self.rf_step_ps * 1e-12
        return math.atan(math.pi * self.carrier_hz * step) / (math.pi * step)


# The trapezoidal rule answers a source at f as the circuit would answer tan(pi f h)/(pi h).
# At 14 points a period that is 1.7 % high, which the broad 24 GHz path hardly sees, but the
# 60 GHz step-up is tuned, and the detector's current step at 1.2 ps read 4 % under that at
# 0.6 ps. With the source prewarped, 2 ps and 0.6 ps agree within 0.1 % at -9 dBm and 1.2 %
# at -21 dBm, and 2 ps costs 0.6 of 1.2 ps.
BANDS = {
    "24": Band("24", AFE_FILE, "diecal_afe", CARRIER_HZ, RF_STEP_PS),
    "60": Band("60", ROOT / "circuits" / "diecal_afe60.sp", "diecal_afe60", 60e9, 2.0, prewarp=True),
}


def band(name):
    if name not in BANDS:
        raise ValueError("no band %r; the bands are %s" % (name, ", ".join(sorted(BANDS))))
    return BANDS[name]

# comparator reads after the clock edge
# A 1 mV decision takes up to 21 ns (ss_hot). Carrier windows see at least 4 mV, but they read
# at 25 ns so that no decision the comparator can make is read early.
SEARCH_READ_NS = 30.0
CARRIER_READ_NS = 25.0
VREF_VOLTS = 0.6


def source_amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source whose available power is dbm."""
    if not math.isfinite(dbm):
        raise ValueError("power %r dBm is not a number" % dbm)
    watts = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(8 * SOURCE_OHMS * watts)


def instance_words(instance, path=AFE_FILE):
    """The words of an instance line in the front end, as written there, without its comment."""
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == instance.lower():
            return words
    raise ValueError("no instance %s in %s" % (instance, path))


def coil_value(instance, path=AFE_FILE):
    """Inductance of a matching coil instance in the front end, as written there."""
    words = instance_words(instance, path)
    if not words[-1].lower().startswith("l="):
        raise ValueError("%s in %s has no l= value" % (instance, path))
    return words[-1][2:]


def termination_parameters(path=AFE_FILE):
    """Model and instance parameters of the on-chip termination resistor."""
    words = instance_words("XRterm", path)
    if len(words) < 6 or words[4].lower() != "rppd" or not any(word.startswith("l=") for word in words):
        raise ValueError("XRterm in %s is not an rppd resistor with its sizes" % path)
    return " ".join(words[4:])


def testbench(vdd, band=BANDS["24"]):
    """Supplies, sources, held control lines, the front end and its loads.

    The trim and trip searches run as loops in ngspice's control language around this
    circuit, so a mismatch sample keeps one draw for the whole search.
    """
    lines = [
        "* supplies and references",
        "Vsupply vdd 0 %.4f" % vdd,
        "Vvref vref_source 0 %.4f" % VREF_VOLTS,
        "Rvref vref_source vref 50",
        "",
        "* RF sample, off until a window sets its amplitude",
        "Vrf rf_source 0 sin(0 0 %g) ac 1" % band.source_hz,
        "Rrf rf_source rfin 50",
        "",
        "* comparator clock: held low until the edge that a run sets",
        "Vclk clk_source 0 pwl(0 %.4f 1 %.4f)" % (vdd, vdd),
        "Rclk clk_source clk_drive 50",
        "Xclk cmp_clk clk_drive vdd 0 sg13g2_inv_1",
        "",
        "* held control lines, each from a kit inverter",
    ]
    for name in HELD_LINES:
        lines.append("Vh_%s h_%s 0 %.4f" % (name, name, vdd))
        lines.append("Xh_%s %s h_%s vdd 0 sg13g2_inv_1" % (name, name, name))
    ports = "rfin vref cmp_clk " + " ".join(HELD_LINES) + " cmp bias_ok vdd 0"
    lines += [
        "",
        "* front end",
        "Xafe %s %s" % (ports, band.subckt),
        "",
        "* next-stage loads of the logic outputs",
        "Xload_cmp cmp_load cmp vdd 0 sg13g2_inv_1",
        "Xload_ok ok_load bias_ok vdd 0 sg13g2_inv_1",
    ]
    return "\n".join(lines) + "\n"


# Every operating point of the front end needs gmin stepping, so the plain Newton attempt is
# skipped and gmin falls by 100 at a step instead of 10 (the offset bench's levels were the same
# to 1 nV, at 2.7 against 3.8 CPU-seconds an operating point).
OPTIONS = ".options method=gear reltol=1e-4 noopiter gminfactor=100"


def deck(title, settings, control, options=OPTIONS, extra="", band=BANDS["24"]):
    """A whole deck: signoff's header and cells, the front end, the testbench, extra lines and control code."""
    from diecal.ngspice import include_lines
    cells = os.path.expandvars(CELL_FILE)
    return (title + "\n" + include_lines(settings, band.file, cells) + options + "\n"
            + testbench(settings["vdd"], band) + extra + ".control\n" + prelude() + control + ".endc\n.end\n")


def hold(name, level, vdd):
    """Control line name at logic level 0 or 1 (the inverter turns it over)."""
    if level not in (0, 1):
        raise ValueError("level of %s must be 0 or 1, not %r" % (name, level))
    return "alter vh_%s dc = %.4f\n" % (name.lower(), (1 - level) * vdd)


def hold_state(state, vdd, words=None):
    words = words or control_words()
    return "".join(hold(name, level, vdd) for name, level in sorted(words[str(state)].items()))


def hold_code(variable, vdd):
    """Control code that puts the trim lines at the integer held in variable."""
    return ("let rest = %s\n"
            "let k = 0\n"
            "while k < 7\n"
            "  let level = rest - 2*floor(rest/2)\n"
            "  let rest = floor(rest/2)\n"
            "  let volts = (1 - level)*%.4f\n"
            "  alter vh_d$&k dc = $&volts\n"
            "  let k = k + 1\n"
            "end\n" % (variable, vdd))


def clocked_run(edge_ns, vdd, step_ps, tail_ns=SEARCH_READ_NS, spacing_ns=None, decide=True, latch=False,
                start_sample=False):
    """One transient from the operating point with the comparator fired at edge_ns.

    The output is read tail_ns after the edge.  A 1 mV decision takes 11 ns at tt and
    21 ns at ss_hot, and a read 3 ns after the edge returned the latch's state from
    the operating point instead of the decision.  Without decide, the comparator stays
    in reset and the run stops at edge_ns.

    Leaves decision (1 when the comparator output is high), the mean detector outputs
    over the 5 ns before the edge in outp_mean and outn_mean, and their difference in
    diff_late.  With spacing_ns, it also leaves OUTP - OUTN averaged over 5 ns ending
    2 spacings and 1 spacing before the edge in diff_early and diff_middle, for
    extrapolating the settled level. With start_sample, it leaves OUTP - OUTN averaged over
    the first 5 ns in diff_start. With latch, it leaves the comparator's latch nodes at the
    read in xa_final and xb_final.
    """
    if spacing_ns is not None and (spacing_ns < SAMPLE_NS or 2 * spacing_ns + SAMPLE_NS > edge_ns):
        raise ValueError("samples %g ns apart do not fit a %g ns window" % (spacing_ns, edge_ns))
    if start_sample and edge_ns < 2 * SAMPLE_NS:
        raise ValueError("a %g ns window has no first 5 ns apart from its last" % edge_ns)
    stop = edge_ns + tail_ns if decide else edge_ns
    if decide:
        text = "alter @vclk[pwl] = [ 0 %.4f %gn %.4f %gn 0 ]\n" % (vdd, edge_ns, vdd, edge_ns + 0.05)
    else:
        text = "alter @vclk[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    text += "tran %gp %gn 0 %gp\n" % (step_ps, stop, step_ps)
    text += ("meas tran outp_window avg v(xafe.outp) from=%gn to=%gn\n"
             "meas tran outn_window avg v(xafe.outn) from=%gn to=%gn\n"
             "let outp_mean = outp_window\n"
             "let outn_mean = outn_window\n" % (edge_ns - SAMPLE_NS, edge_ns, edge_ns - SAMPLE_NS, edge_ns))
    if spacing_ns is not None:
        for name, before in (("early", 2 * spacing_ns), ("middle", spacing_ns)):
            span = (edge_ns - before - SAMPLE_NS, edge_ns - before)
            text += ("meas tran outp_window avg v(xafe.outp) from=%gn to=%gn\n"
                     "meas tran outn_window avg v(xafe.outn) from=%gn to=%gn\n"
                     "let diff_%s = outp_window - outn_window\n" % (span + span + (name,)))
    if start_sample:
        text += ("meas tran outp_window avg v(xafe.outp) from=0 to=%gn\n"
                 "meas tran outn_window avg v(xafe.outn) from=0 to=%gn\n"
                 "let diff_start = outp_window - outn_window\n" % (SAMPLE_NS, SAMPLE_NS))
    text += "let diff_late = outp_mean - outn_mean\n"
    if decide and latch:
        text += ("let xa_final = v(xafe.xcmp.xa)[length(v(cmp))-1]\n"
                 "let xb_final = v(xafe.xcmp.xb)[length(v(cmp))-1]\n")
    if decide:
        text += ("let qfinal = v(cmp)[length(v(cmp))-1]\n"
                 "let decision = 0\n"
                 "if qfinal > %.4f\n"
                 "  let decision = 1\n"
                 "end\n" % (vdd / 2))
    return text + "destroy all\n"


def prelude():
    """Control vectors made in the const plot, so that they outlive each run's plot."""
    names = ["trim_code", "bit", "trial", "rest", "k", "level", "volts", "decision", "qfinal",
             "outp_mean", "outn_mean", "offset_halfsteps", "vdiff_64", "vdiff_below", "vdiff_at",
             "vdiff_above", "vdiff_quiet", "diff_early", "diff_middle", "diff_late", "step", "low_dbm", "high_dbm",
             "middle_dbm", "amplitude", "vdiff_at", "xa_final", "xb_final", "current_mean", "diff_start"]
    return ("set num_threads=1\nsave xafe.outp xafe.outn cmp\n"
            + "".join("let %s = 0\n" % name for name in names))


def differential(variable, code_expression, vdd):
    """Operating point at a trim code, leaving OUTP - OUTN in variable."""
    return ("let trial = %s\n" % code_expression
            + "if trial < 0\n  let trial = 0\nend\nif trial > 127\n  let trial = 127\nend\n"
            + hold_code("trial", vdd)
            + "op\nlet %s = v(xafe.outp) - v(xafe.outn)\ndestroy all\n" % variable)


# A flag that rises about 3 ns (three time constants of 1 ns) after the comparator's latch nodes
# have split, one under 0.4 of the supply and the other over 0.9, with CMP at a rail. The low side
# then still falls slowly through the pair (0.36 V 25 ns after the edge at ss_hot), but the cross-coupled
# pair holds the decision.
# It senses nodes only and loads none. A decision takes 4 to 21 ns over the corners, so a check
# window stopped on it spends no carrier nanoseconds after its decision, at 3 CPU-seconds each.
DECISION_WATCH = """* decision watch, a measuring aid
Bwatch watch 0 v = ((min(v(xafe.xcmp.xa), v(xafe.xcmp.xb)) < 0.4*v(vdd)) && (max(v(xafe.xcmp.xa), v(xafe.xcmp.xb)) > 0.9*v(vdd)) && ((v(cmp) < 0.1*v(vdd)) || (v(cmp) > 0.9*v(vdd)))) ? 1 : 0
Rwatch watch watch_late 1k
Cwatch watch_late 0 1p
"""


def stop_at_decision():
    """Control lines that stop every later transient once the decision watch has risen. The
    deck must hold DECISION_WATCH. A run that never decides still ends at its full read."""
    return "save watch_late\nstop when v(watch_late) > 0.95\n"


def rf_window(dbm, window_ns, vdd, spacing_ns, decide=True, read_ns=CARRIER_READ_NS, latch=False,
              start_sample=False, band=BANDS["24"]):
    """A carrier window from the operating point, ending on a comparator edge.

    The window runs with the trapezoidal rule at the band's fixed step (3 ps at
    24 GHz, 14 points a carrier period).  Gear's damping read the RF device current 13 % low at that
    step, and gear under its own step control took 1.2 ps steps and 2.6 times the
    CPU for a result within 1 % of the trapezoidal one.  Every nanosecond costs about
    3 CPU-seconds, so a window that only samples the output stops at the edge.
    """
    amplitude = source_amplitude(dbm) if dbm is not None else 0.0
    text = "alter @vrf[sin] = [ 0 %.6g %g ]\n" % (amplitude, band.source_hz)
    text += "option method=trap trtol=1000\n"
    step_ps = band.rf_step_ps if dbm is not None else 100
    text += clocked_run(window_ns, vdd, step_ps, tail_ns=read_ns, spacing_ns=spacing_ns, decide=decide,
                        latch=latch, start_sample=start_sample)
    text += "option method=gear trtol=7\n"
    return text + "alter @vrf[sin] = [ 0 0 %g ]\n" % band.source_hz


def settled(early, middle, late):
    """Settled level of a first-order response from three equally spaced samples.

    For v(t) = final + (start - final) exp(-t / tau) the samples give
    final = (early late - middle^2) / (early + late - 2 middle).
    """
    for value in (early, middle, late):
        if not math.isfinite(value):
            raise ValueError("sample %r is not a number" % value)
    first, second = middle - early, late - middle
    if abs(first) < 1e-6 and abs(second) < 1e-6:
        return late
    # a ratio of zero is a response that had settled by the middle sample
    if first == 0 or not 0 <= second / first < 1:
        raise ValueError("samples %g, %g, %g do not settle like one pole" % (early, middle, late))
    return (early * late - middle ** 2) / (early + late - 2 * middle)


def trim_search(vdd, edge_ns=SAMPLE_NS, refine=False):
    """The rounded 7-bit search of the bench, with SEARCH held high.

    A trial bit is kept when the comparator is low, since a set bit sinks from
    OUTP.  Leaves the code in trim_code.  With refine, one more decision at the
    final code with SEARCH low tells which half step the offset lies in, and
    offset_halfsteps holds the offset in half steps, rounded to the nearer quarter.
    Each trial starts from the operating point at its own code, so the edge comes
    as soon as the 5 ns level sample before it allows.
    """
    text = hold("SEARCH", 1, vdd)
    text += ("let trim_code = 0\n"
             "let bit = 6\n"
             "while bit >= 0\n"
             "  let trial = trim_code + 2^bit\n")
    text += _indent(hold_code("trial", vdd))
    text += _indent(clocked_run(edge_ns, vdd, 100))
    text += ("  if decision < 0.5\n"
             "    let trim_code = trial\n"
             "  end\n"
             "  echo search bit $&bit trial $&trial decision $&decision\n"
             "  let bit = bit - 1\n"
             "end\n")
    text += hold_code("trim_code", vdd)
    text += hold("SEARCH", 0, vdd)
    if refine:
        text += clocked_run(edge_ns, vdd, 100)
        # low: the offset lies above the final code's level
        text += ("let offset_halfsteps = 2*(trim_code - 64) - 0.5\n"
                 "if decision < 0.5\n"
                 "  let offset_halfsteps = 2*(trim_code - 64) + 0.5\n"
                 "end\n")
    return text


def refined_search(vdd):
    """The refined search, then OUTP - OUTN at the final code and its neighbours with SEARCH low.

    Leaves vdiff_below, vdiff_at and vdiff_above, and the final code on the trim lines.
    """
    text = trim_search(vdd, refine=True)
    text += differential("vdiff_below", "trim_code - 1", vdd)
    text += differential("vdiff_at", "trim_code", vdd)
    text += differential("vdiff_above", "trim_code + 1", vdd)
    return text + hold_code("trim_code", vdd)


def turnover(found, prefix=""):
    """OUTP - OUTN at which the comparator turns over, within a quarter step, and the local step.

    Reads what refined_search leaves, under names that start with prefix.
    """
    from diecal.ngspice import SimulationError
    code = found[prefix + "trim_code"]
    span = min(code + 1, 127) - max(code - 1, 0)
    step = (found[prefix + "vdiff_below"] - found[prefix + "vdiff_above"]) / span
    if step <= 0:
        raise SimulationError("the trim step is %g V, not positive" % step)
    half = found[prefix + "offset_halfsteps"] - 2 * (code - 64)
    if abs(abs(half) - 0.5) > 1e-6:
        raise SimulationError("refining decision gave %g half steps" % half)
    # half = +0.5: the comparator stayed low at the final code, so it turns over below it
    return found[prefix + "vdiff_at"] - half * step / 2, step


def _indent(text):
    return "".join("  " + line + "\n" for line in text.splitlines())


def latch_decided(xa, xb, vdd):
    """Whether the comparator's latch nodes XA and XB have split, one below half the supply and one above."""
    return not (min(xa, xb) > vdd / 2 or max(xa, xb) < vdd / 2)
