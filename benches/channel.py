"""Alarm decisions of the analog channel after the bench's own trim search."""

from pathlib import Path

from benches.offstate import pair_probes
from diecal import afe, ngspice

SAMPLES = ("start", "late")
SIDES = ("detector", "replica")

# carrier windows in ns
# The pair's mean current steps up within a nanosecond of the carrier, while the output
# filter settles with 64 to 77 ns. A short window gives that current from 2 to 5 ns, 72
# whole periods. The check window then starts from an operating point with the same
# current drawn from OUTP and OUTN, which is where the output settles with the carrier
# on, and the forcing sinks drop to zero 1 ps into the window.
# After those first nanoseconds the mean current still creeps up by about 3 % over a
# hundred, as the gate reference node follows the rectified gate charge. From the forced
# start at ss_hot, -9 dBm moved from -11.71 to -12.47 mV in 150 ns, towards about -12.7 mV.
# An alarm is therefore decided short of its settled level, and a quiet case's drop of a
# few mV grows by under 0.1 mV after its decision.
PREDICT_NS = 5.0
PREDICT_FROM_NS = 2.0
CHECK_NS = 10.0

# comparator read after the edge
# Even 20 mV takes 19 ns to reach CMP at ss_hot, most of it integration on the 800 fF
# drains, so the read stays at the carrier windows' 25 ns. A latch that has not split by
# the read fails the bench rather than being read as a decision.
READ_NS = afe.CARRIER_READ_NS

# the output may move this much from the first to the last 5 ns of the check window
DRIFT_LIMIT_MV = 0.2

# state, available power at RFIN in dBm (None: RF off), expected alarm
CASES = [
    ("rf_off", "0", None, 0),
    ("ref_above", "0", -9.0, 1),
    ("ref_below", "0", -21.0, 0),
    ("att15", "15", -9.0, 0),
]
SEARCH_NAMES = ("trim_code", "offset_halfsteps", "vdiff_below", "vdiff_at", "vdiff_above")

FORCING = "Iforce_p xafe.outp 0 pwl(0 0 1p 0)\nIforce_n xafe.outn 0 pwl(0 0 1p 0)\n"


def carried_cases():
    return [case for case in CASES if case[2] is not None]


def search_control(vdd, probes):
    """The trim search, then a short carrier window a case for the pair's mean currents."""
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.refined_search(vdd)
    for name in SEARCH_NAMES:
        text += 'echo "%s = $&%s"\n' % (name, name)

    # monitoring: threshold leg on, the pair's currents under each carrier
    text += afe.hold("TH_EN", 1, vdd)
    text += "alter @vclk[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    text += "save %s\n" % " ".join(probe for side in SIDES for probe, _ in probes[side])
    for name, state, dbm, _ in carried_cases():
        text += afe.hold_state(state, vdd) + predicting_window(name, dbm, probes)
    return text


def predicting_window(name, dbm, probes):
    """A short carrier window that prints each finger's current at its start and its mean."""
    text = "alter @vrf[sin] = [ 0 %.6g %g ]\n" % (afe.source_amplitude(dbm), afe.CARRIER_HZ)
    text += "option method=trap trtol=1000\n"
    text += "tran %gp %gn 0 %gp\n" % (afe.RF_STEP_PS, PREDICT_NS, afe.RF_STEP_PS)
    for side in SIDES:
        for index, (probe, _) in enumerate(probes[side]):
            label = "%s_%s%d" % (name, side, index)
            text += "let current_mean = %s[0]\n" % probe
            text += 'echo "%s_start = $&current_mean"\n' % label
            text += "meas tran current_window avg %s from=%gn to=%gn\n" % (probe, PREDICT_FROM_NS, PREDICT_NS)
            text += "let current_mean = current_window\n"
            text += 'echo "%s_mean = $&current_mean"\n' % label
    text += "destroy all\noption method=gear trtol=7\n"
    text += "alter @vrf[sin] = [ 0 0 %g ]\n" % afe.CARRIER_HZ
    return text


def window_labels(name, probes):
    return ["%s_%s%d_%s" % (name, side, index, kind) for side in SIDES
            for index in range(len(probes[side])) for kind in ("start", "mean")]


def current_steps(found, probes, name):
    """Rise of the detector and replica mean currents that the carrier of one case brings, in A.

    The pair's drains sit well above ground on the cascodes, so each finger's current flows one
    way only. We read its magnitude, because the kit's compiled model reports a finger's current
    as positive whichever of its terminals the extraction named the drain.
    """
    steps = []
    for side in SIDES:
        total = 0.0
        for index in range(len(probes[side])):
            label = "%s_%s%d" % (name, side, index)
            total += abs(found[label + "_mean"]) - abs(found[label + "_start"])
        steps.append(total)
    if not steps[0] > 0:
        raise ngspice.SimulationError("the carrier of case %s draws %g A less from the detector, not more"
                                      % (name, -steps[0]))
    return tuple(steps)


def forced(detector, replica):
    """The forcing sinks at the pair's current steps, dropping to zero 1 ps into a run."""
    return ("alter @iforce_p[pwl] = [ 0 %.6g 1p 0 ]\n" % detector
            + "alter @iforce_n[pwl] = [ 0 %.6g 1p 0 ]\n" % replica)


def check_control(vdd, code, forcing):
    """Each case from its predicted settled output, with the comparator fired at the end."""
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("SEARCH", 0, vdd)
    text += "let trim_code = %d\n" % code + afe.hold_code("trim_code", vdd)
    text += afe.hold("TH_EN", 1, vdd)
    text += "save xafe.xcmp.xa xafe.xcmp.xb\n" + afe.stop_at_decision()
    for name, state, dbm, _ in CASES:
        text += afe.hold_state(state, vdd)
        text += forced(*forcing.get(name, (0.0, 0.0)))
        text += afe.rf_window(dbm, CHECK_NS, vdd, None, read_ns=READ_NS, latch=True, start_sample=True)
        text += 'echo "%s_decision = $&decision"\n' % name
        for sample in SAMPLES:
            text += 'echo "%s_%s = $&diff_%s"\n' % (name, sample, sample)
        text += 'echo "%s_xa = $&xa_final"\necho "%s_xb = $&xb_final"\n' % (name, name)
    return text


def margin_mv(expected, level, turnover):
    """Distance in mV of OUTP - OUTN at the decision past the comparator's turnover, on the side
    of the expected decision.

    An alarm needs OUTP - OUTN below the turnover, a quiet case above it. The refined search
    places the turnover within a quarter step.
    """
    if expected not in (0, 1):
        raise ValueError("expected decision %r is not 0 or 1" % (expected,))
    distance = 1e3 * (level - turnover)
    return -distance if expected else distance


def drift_mv(found, name):
    """Move of OUTP - OUTN from the first to the last 5 ns of the check window."""
    return 1e3 * (found[name + "_late"] - found[name + "_start"])


def wrong_decisions(found):
    wrong = 0
    for name, _, _, expected in CASES:
        decision = found[name + "_decision"]
        if decision not in (0.0, 1.0):
            raise ngspice.SimulationError("case %s gave decision %g" % (name, decision))
        wrong += int(decision) != expected
    return wrong


def check_window(found, name, vdd, kind="case"):
    """Fails on a latch that had not split at the read, or an output that drifted past its limit,
    in one check window; returns the drift in mV."""
    if not afe.latch_decided(found[name + "_xa"], found[name + "_xb"], vdd):
        raise ngspice.SimulationError("the comparator had not decided %s %s at the read (XA %.3f V, XB %.3f V)"
                                      % (kind, name, found[name + "_xa"], found[name + "_xb"]))
    drift = drift_mv(found, name)
    if abs(drift) > DRIFT_LIMIT_MV:
        raise ngspice.SimulationError("the output of %s %s moved %.3f mV in the check window, more than %g mV"
                                      % (kind, name, drift, DRIFT_LIMIT_MV))
    return drift


def checked(found, vdd):
    """Fails on any case whose check window check_window rejects."""
    for name, _, _, _ in CASES:
        check_window(found, name, vdd)


def smallest_margin(margins):
    if not margins:
        raise ValueError("no margins")
    return min(margins.values())


def main():
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]
    probes = pair_probes(Path(settings["netlist"]).read_text())

    output = ngspice.run(afe.deck("channel, search and predicting windows", settings, search_control(vdd, probes)),
                         settings["dir"], "channel_search")
    labels = [label for name, _, _, _ in carried_cases() for label in window_labels(name, probes)]
    found = ngspice.require(ngspice.figures(output), list(SEARCH_NAMES) + labels)
    code = int(found["trim_code"])
    turnover = afe.turnover(found)[0]
    forcing = {name: current_steps(found, probes, name) for name, _, _, _ in carried_cases()}

    output = ngspice.run(afe.deck("channel decisions", settings, check_control(vdd, code, forcing),
                                  extra=FORCING + afe.DECISION_WATCH),
                         settings["dir"], "channel")
    names = ["%s_%s" % (name, suffix) for name, _, _, _ in CASES for suffix in ("decision", "xa", "xb") + SAMPLES]
    found.update(ngspice.require(ngspice.figures(output), names))

    print("trim_code = %d" % code)
    print("turnover_mv = %.3f" % (1e3 * turnover))
    margins = {}
    for name, state, dbm, expected in CASES:
        power = "RF off" if dbm is None else "%g dBm" % dbm
        detector, replica = forcing.get(name, (0.0, 0.0))
        margins[name] = margin_mv(expected, found[name + "_late"], turnover)
        print("case %s: state %s, %s, alarm %d (expected %d), pair currents up %.4f and %.4f uA, "
              "OUTP - OUTN %.2f mV at the decision, moved %.3f mV in the window, %.2f mV past the turnover"
              % (name, state, power, found[name + "_decision"], expected, 1e6 * detector, 1e6 * replica,
                 1e3 * found[name + "_late"], drift_mv(found, name), margins[name]))
        print("%s_vdiff_mv = %.3f" % (name, 1e3 * found[name + "_late"]))
        print("%s_margin_mv = %.3f" % (name, margins[name]))
    checked(found, vdd)
    print("decision_margin_mv = %.3f" % smallest_margin(margins))
    print("wrong_decisions = %d" % wrong_decisions(found))


if __name__ == "__main__":
    ngspice.bench("channel", main)
