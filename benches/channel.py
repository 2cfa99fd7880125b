"""Alarm decisions of the analog channel after the bench's own trim search."""

import argparse
from pathlib import Path

from benches.offstate import pair_probes
from diecal import afe, ngspice

SAMPLES = ("start", "late")
SIDES = ("detector", "replica")

# carrier windows in ns
# The pair's mean current steps up within a nanosecond of the carrier, while the output
# filter settles with 64 to 77 ns. A short window gives that current from 1 to 3 ns, 48
# whole periods at 24 GHz. The check window then starts from an operating point with the same
# current drawn from OUTP and OUTN, which is where the output settles with the carrier
# on, and the forcing sinks drop to zero 1 ps into the window.
# After those first nanoseconds the mean current still creeps up by about 3 % over a
# hundred, as the gate reference node follows the rectified gate charge. From the forced
# start at ss_hot, -9 dBm moved from -11.71 to -12.47 mV in 150 ns, towards about -12.7 mV.
# An alarm is therefore decided short of its settled level, and a quiet case's drop of a
# few mV grows by under 0.1 mV after its decision.
PREDICT_NS = 3.0
PREDICT_FROM_NS = 1.0
CHECK_NS = 10.0
# comparator edge of the decision run that follows a carrier window
DECISION_EDGE_NS = 5.0
CARRIER_VECTORS = "let carrier_start = 0\nlet carrier_late = 0\n"
# At -9 dBm and 60 GHz (tt, 0.6 ps) the mean over 1 to 3 ns came within 0.04 % of the mean over
# 2 to 5 ns, so both bands use the shorter window.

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

# 57 to 64 GHz channel
# A 60 GHz carrier window costs about twice the CPU of a 24 GHz one, so only tt runs the four
# cases, and the other corners one alarm and one quiet case. The detector output at 0 dBm comes
# from predicting windows and forced operating points in the same run.
CORNER_CASES_60 = ("ref_above", "ref_below")
FULL_DBM = 0.0


def band_cases(band, corner):
    """The cases that a band runs at a corner."""
    if band.name == "24" or corner == "tt":
        return list(CASES)
    return [case for case in CASES if case[0] in CORNER_CASES_60]


def carried_cases(cases=CASES):
    return [case for case in cases if case[2] is not None]


def search_control(vdd, probes, cases=CASES, band=afe.BANDS["24"], full=False):
    """The trim search, then a short carrier window a case for the pair's mean currents.

    With full, one more window at 0 dBm in the reference state, for the detector output. Each
    search decision stops once the latch has split, so the deck must hold DECISION_WATCH.
    """
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.stop_at_decision() + afe.refined_search(vdd)
    for name in SEARCH_NAMES:
        text += 'echo "%s = $&%s"\n' % (name, name)

    # monitoring: threshold leg on, the pair's currents under each carrier
    text += afe.hold("TH_EN", 1, vdd)
    text += "alter @vclk[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    text += "save %s\n" % " ".join(probe for side in SIDES for probe, _ in probes[side])
    for name, state, dbm, _ in carried_cases(cases):
        text += afe.hold_state(state, vdd) + predicting_window(name, dbm, probes, band)
    if full:
        text += afe.hold_state("0", vdd) + predicting_window("full", FULL_DBM, probes, band)
    return text


def predicting_window(name, dbm, probes, band=afe.BANDS["24"]):
    """A short carrier window that prints each finger's current at its start and its mean."""
    text = "alter @vrf[sin] = [ 0 %.6g %g ]\n" % (afe.source_amplitude(dbm), band.source_hz)
    text += "option method=trap trtol=1000\n"
    text += "tran %gp %gn 0 %gp\n" % (band.rf_step_ps, PREDICT_NS, band.rf_step_ps)
    for side in SIDES:
        for index, (probe, _) in enumerate(probes[side]):
            label = "%s_%s%d" % (name, side, index)
            text += "let current_mean = %s[0]\n" % probe
            text += 'echo "%s_start = $&current_mean"\n' % label
            text += "meas tran current_window avg %s from=%gn to=%gn\n" % (probe, PREDICT_FROM_NS, PREDICT_NS)
            text += "let current_mean = current_window\n"
            text += 'echo "%s_mean = $&current_mean"\n' % label
    text += "destroy all\noption method=gear trtol=7\n"
    text += "alter @vrf[sin] = [ 0 0 %g ]\n" % band.source_hz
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


def held(detector, replica):
    """The forcing sinks held at the pair's current steps for a whole run."""
    return ("alter @iforce_p[pwl] = [ 0 %.6g 1 %.6g ]\n" % (detector, detector)
            + "alter @iforce_n[pwl] = [ 0 %.6g 1 %.6g ]\n" % (replica, replica))


def case_window(dbm, steps, vdd, band=afe.BANDS["24"]):
    """One case from its predicted settled output. Leaves decision, xa_final and xb_final, and
    OUTP - OUTN over the first and last 5 ns of the carrier window in diff_start and diff_late.

    The carrier window runs with the sinks dropping to zero 1 ps in and shows that the output stays
    where they put it. The comparator is then fired on the same output with the carrier off and the
    sinks holding the current steps, at 100 ps steps, because its 11 to 21 ns decision at the
    carrier's step cost as much again as the window (the margins and decisions were the same both
    ways in the 24 GHz channel at tt).
    """
    if dbm is None:
        return forced(0.0, 0.0) + afe.rf_window(None, CHECK_NS, vdd, None, read_ns=READ_NS, latch=True,
                                                 start_sample=True, band=band)
    text = forced(*steps)
    text += afe.rf_window(dbm, CHECK_NS, vdd, None, decide=False, start_sample=True, band=band)
    text += "let carrier_start = diff_start\nlet carrier_late = diff_late\n"
    text += held(*steps)
    text += afe.clocked_run(DECISION_EDGE_NS, vdd, 100, tail_ns=READ_NS, latch=True)
    return text + "let diff_start = carrier_start\nlet diff_late = carrier_late\n"


def check_control(vdd, code, forcing, cases=CASES, band=afe.BANDS["24"]):
    """Each case from its predicted settled output, then the comparator on that output."""
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("SEARCH", 0, vdd)
    text += "let trim_code = %d\n" % code + afe.hold_code("trim_code", vdd)
    text += afe.hold("TH_EN", 1, vdd)
    text += "save xafe.xcmp.xa xafe.xcmp.xb\n" + afe.stop_at_decision() + CARRIER_VECTORS
    for name, state, dbm, _ in cases:
        text += afe.hold_state(state, vdd)
        text += case_window(dbm, forcing.get(name, (0.0, 0.0)), vdd, band)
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


def wrong_decisions(found, cases=CASES):
    wrong = 0
    for name, _, _, expected in cases:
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


def checked(found, vdd, cases=CASES):
    """Fails on any case whose check window check_window rejects."""
    for name, _, _, _ in cases:
        check_window(found, name, vdd)


def smallest_margin(margins):
    if not margins:
        raise ValueError("no margins")
    return min(margins.values())


def detector_hold(vdd):
    return afe.hold_state("0", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd) + afe.hold("SEARCH", 0, vdd)


def detector_control(vdd, steps, probes, band):
    """OUTP - OUTN at code 64 in the reference state with TH_EN and SEARCH low, quiet and with the
    0 dBm current steps forced, then a predicting window at 0 dBm from that forced point."""
    text = detector_hold(vdd)
    text += forced(0.0, 0.0) + afe.differential("vdiff_quiet", "64", vdd)
    text += forced(*steps) + afe.differential("vdiff_at", "64", vdd)
    text += 'echo "quiet_vdiff = $&vdiff_quiet"\necho "full_vdiff = $&vdiff_at"\n'
    text += "save %s\n" % " ".join(probe for side in SIDES for probe, _ in probes[side])
    return text + predicting_window("held", FULL_DBM, probes, band)


def held_control(vdd, steps):
    """OUTP - OUTN at code 64 with the current steps read at the forced point forced in turn."""
    return detector_hold(vdd) + forced(*steps) + afe.differential("vdiff_at", "64", vdd) + 'echo "held_vdiff = $&vdiff_at"\n'


def detector_out_mv(found):
    """Fall of OUTP - OUTN that 0 dBm brings, in mV, no more than the settled fall.

    The current steps read at the quiet output hold the output at full_vdiff. Once OUTP falls far
    enough for the cascode to leave saturation, the steps read again at that level are smaller, so
    the level that they hold (held_vdiff) lies at or above the settled one.
    """
    return 1e3 * (found["quiet_vdiff"] - found["held_vdiff"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="channel")
    parser.add_argument("--band", choices=sorted(afe.BANDS), default="24")
    # read by signoff_environment from the command line
    parser.add_argument("--fixtures")
    band = afe.BANDS[parser.parse_args(argv).band]
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]
    probes = pair_probes(Path(settings["netlist"]).read_text())
    cases = band_cases(band, settings["corner"])
    full = band.name != "24"
    if full:
        run_name, suffix = "channel%s" % band.name, "_%s" % band.name
        titles = ("channel at %s GHz, search and predicting windows" % band.name,
                  "channel at %s GHz, decisions and detector output" % band.name,
                  "channel at %s GHz, detector output at the steps read at its forced level" % band.name)
    else:
        run_name, suffix = "channel", ""
        titles = ("channel, search and predicting windows", "channel decisions")

    output = ngspice.run(afe.deck(titles[0], settings, search_control(vdd, probes, cases, band, full),
                                  extra=afe.DECISION_WATCH,
                                  band=band), settings["dir"], run_name + "_search")
    carried = [name for name, _, _, _ in carried_cases(cases)] + (["full"] if full else [])
    labels = [label for name in carried for label in window_labels(name, probes)]
    found = ngspice.require(ngspice.figures(output), list(SEARCH_NAMES) + labels)
    code = int(found["trim_code"])
    turnover = afe.turnover(found)[0]
    forcing = {name: current_steps(found, probes, name) for name in carried}

    control = check_control(vdd, code, forcing, cases, band)
    if full:
        control += detector_control(vdd, forcing["full"], probes, band)
    output = ngspice.run(afe.deck(titles[1], settings, control, extra=FORCING + afe.DECISION_WATCH, band=band),
                         settings["dir"], run_name)
    names = ["%s_%s" % (name, kind) for name, _, _, _ in cases for kind in ("decision", "xa", "xb") + SAMPLES]
    names += ["quiet_vdiff", "full_vdiff"] + window_labels("held", probes) if full else []
    found.update(ngspice.require(ngspice.figures(output), names))
    if full:
        held = current_steps(found, probes, "held")
        output = ngspice.run(afe.deck(titles[2], settings, held_control(vdd, held), extra=FORCING, band=band),
                             settings["dir"], run_name + "_detector")
        found.update(ngspice.require(ngspice.figures(output), ["held_vdiff"]))

    print("trim_code = %d" % code)
    print("turnover_mv = %.3f" % (1e3 * turnover))
    margins = {}
    for name, state, dbm, expected in cases:
        power = "RF off" if dbm is None else "%g dBm" % dbm
        detector, replica = forcing.get(name, (0.0, 0.0))
        margins[name] = margin_mv(expected, found[name + "_late"], turnover)
        print("case %s: state %s, %s, alarm %d (expected %d), pair currents up %.4f and %.4f uA, "
              "OUTP - OUTN %.2f mV at the decision, moved %.3f mV in the window, %.2f mV past the turnover"
              % (name, state, power, found[name + "_decision"], expected, 1e6 * detector, 1e6 * replica,
                 1e3 * found[name + "_late"], drift_mv(found, name), margins[name]))
        print("%s_vdiff_mv = %.3f" % (name, 1e3 * found[name + "_late"]))
        print("%s_margin_mv = %.3f" % (name, margins[name]))
    checked(found, vdd, cases)
    if full:
        print("at 0 dBm the pair currents rise %.4f and %.4f uA from the quiet output, which would hold OUTP - OUTN "
              "%.2f mV lower, and %.4f and %.4f uA from there, which hold it %.2f mV lower"
              % (1e6 * forcing["full"][0], 1e6 * forcing["full"][1], 1e3 * (found["quiet_vdiff"] - found["full_vdiff"]),
                 1e6 * held[0], 1e6 * held[1], detector_out_mv(found)))
        print("detector_out%s_mv = %.3f" % (suffix, detector_out_mv(found)))
    print("decision_margin%s_mv = %.3f" % (suffix, smallest_margin(margins)))
    print("wrong_decisions%s = %d" % (suffix, wrong_decisions(found, cases)))


if __name__ == "__main__":
    ngspice.bench("channel", main)
