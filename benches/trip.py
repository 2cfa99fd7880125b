"""Trip power in the reference state, found on transistors and confirmed by the comparator."""

import argparse
import math
from pathlib import Path

from benches.channel import (CARRIER_VECTORS, FORCING, SIDES, case_window, check_window, current_steps,
                             forced, predicting_window, window_labels)
from benches.model import model_trip_dbm
from benches.offstate import pair_probes
from diecal import afe, ngspice

BRACKET_DB = (-1.5, 1.5)
BRACKET_NAMES = ("bracket_low", "bracket_high")
CONFIRM_DB = 1.0
CONFIRMS = (("below", -CONFIRM_DB, 0), ("above", CONFIRM_DB, 1))
SEARCH_NAMES = ("trim_code", "offset_halfsteps", "vdiff_below", "vdiff_at", "vdiff_above")

# The output filter settles with 64 ns at tt, so a window long enough to read the settled level
# costs several hundred CPU-seconds. As in the channel bench, a short carrier window gives the
# pair's mean currents instead; an operating point with those currents drawn from OUTP and OUTN
# is the settled output, and each confirmation starts from it with the carrier on. The mean
# current still creeps up by about 3 % over a hundred nanoseconds after the first five, so the
# levels read the trip about 0.1 dB high, and the check window bounds the error that remains.


def monitoring(vdd):
    return afe.hold("TH_EN", 1, vdd) + afe.hold_state("0", vdd)


def search_control(vdd, probes, bracket_dbm, band=afe.BANDS["24"]):
    """The refined search, then a short carrier window at each bracket power in the reference state.

    Each search decision stops once the latch has split, so the deck must hold DECISION_WATCH.
    """
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.stop_at_decision() + afe.refined_search(vdd)
    for name in SEARCH_NAMES:
        text += 'echo "%s = $&%s"\n' % (name, name)
    text += monitoring(vdd)
    text += "alter @vclk[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    text += "save %s\n" % " ".join(probe for side in SIDES for probe, _ in probes[side])
    for name, dbm in zip(BRACKET_NAMES, bracket_dbm):
        text += predicting_window(name, dbm, probes, band)
    return text


def held_code(vdd, code):
    """The final code held with SEARCH low and the reference state monitored."""
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("SEARCH", 0, vdd)
    text += "let trim_code = %d\n" % code + afe.hold_code("trim_code", vdd)
    return text + monitoring(vdd)


def levels_control(vdd, code, steps):
    """OUTP - OUTN settled at each bracket power: the operating point with its current steps forced."""
    text = held_code(vdd, code)
    for name, (detector, replica) in zip(BRACKET_NAMES, steps):
        text += forced(detector, replica) + "op\n"
        text += "let vdiff_at = v(xafe.outp) - v(xafe.outn)\n"
        text += 'echo "%s_level = $&vdiff_at"\ndestroy all\n' % name
    return text


def confirm_control(vdd, code, cases, band=afe.BANDS["24"]):
    """Each confirmation from its predicted settled output, then the comparator on that output."""
    text = held_code(vdd, code)
    text += "save xafe.xcmp.xa xafe.xcmp.xb\n" + afe.stop_at_decision() + CARRIER_VECTORS
    for name, dbm, steps in cases:
        text += case_window(dbm, steps, vdd, band)
        text += 'echo "%s_decision = $&decision"\n' % name
        text += 'echo "%s_start = $&diff_start"\necho "%s_late = $&diff_late"\n' % (name, name)
        text += 'echo "%s_xa = $&xa_final"\necho "%s_xb = $&xb_final"\n' % (name, name)
    return text


def threshold(found):
    """OUTP - OUTN at which the comparator turns over, within a quarter step."""
    return afe.turnover(found)[0]


def trip_dbm(levels, turnover, bracket_dbm):
    """Power at which the settled difference reaches the turnover, interpolated in mW.

    The detector is square-law there, so the settled difference falls in proportion to the
    power in milliwatts between the two bracket powers.
    """
    powers = [10 ** (dbm / 10) for dbm in bracket_dbm]
    if not levels[0] > levels[1]:
        raise ValueError("the detector difference does not fall with power (%g, %g V)" % tuple(levels))
    milliwatts = powers[0] + (levels[0] - turnover) * (powers[1] - powers[0]) / (levels[0] - levels[1])
    if milliwatts <= 0:
        raise ValueError("the interpolated trip is not a positive power")
    trip = 10 * math.log10(milliwatts)
    if not bracket_dbm[0] - 3 <= trip <= bracket_dbm[1] + 3:
        raise ValueError("the trip at %.2f dBm lies too far outside the windows" % trip)
    return trip


def steps_at(dbm, bracket_dbm, steps):
    """The pair's current steps at a power, interpolated in mW between the bracket's.

    The steps of a square-law pair rise in proportion to the power; a small departure from it
    only moves a confirmation's start, and its check window shows that as drift.
    """
    powers = [10 ** (value / 10) for value in bracket_dbm]
    share = (10 ** (dbm / 10) - powers[0]) / (powers[1] - powers[0])
    return tuple(low + share * (high - low) for low, high in zip(*steps))


def titles(band):
    """Deck titles and run names of a band; the 24 GHz ones as they always were."""
    at = "" if band.name == "24" else " at %s GHz" % band.name
    run = "trip" if band.name == "24" else "trip%s" % band.name
    return {kind: ("trip%s, %s" % (at, title), "%s_%s" % (run, kind))
            for kind, title in (("search", "search and predicting windows"), ("levels", "settled levels"),
                                ("confirm", "confirmations"))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trip")
    parser.add_argument("--band", choices=sorted(afe.BANDS), default="24")
    # read by signoff_environment from the command line
    parser.add_argument("--fixtures")
    band = afe.BANDS[parser.parse_args(argv).band]
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]
    probes = pair_probes(Path(settings["netlist"]).read_text())
    names = titles(band)

    # the windows bracket the model's trip
    model_dbm = model_trip_dbm(settings, band.name)
    bracket = [model_dbm + offset for offset in BRACKET_DB]
    title, run = names["search"]
    output = ngspice.run(afe.deck(title, settings, search_control(vdd, probes, bracket, band), extra=afe.DECISION_WATCH,
                                  band=band),
                         settings["dir"], run)
    labels = [label for name in BRACKET_NAMES for label in window_labels(name, probes)]
    found = ngspice.require(ngspice.figures(output), list(SEARCH_NAMES) + labels)
    code = int(found["trim_code"])
    steps = [current_steps(found, probes, name) for name in BRACKET_NAMES]

    title, run = names["levels"]
    output = ngspice.run(afe.deck(title, settings, levels_control(vdd, code, steps), extra=FORCING, band=band),
                         settings["dir"], run)
    found.update(ngspice.require(ngspice.figures(output), ["%s_level" % name for name in BRACKET_NAMES]))
    levels = [found["%s_level" % name] for name in BRACKET_NAMES]
    turnover = threshold(found)
    trip = trip_dbm(levels, turnover, bracket)

    cases = [(name, trip + offset, steps_at(trip + offset, bracket, steps)) for name, offset, _ in CONFIRMS]
    title, run = names["confirm"]
    output = ngspice.run(afe.deck(title, settings, confirm_control(vdd, code, cases, band),
                                  extra=FORCING + afe.DECISION_WATCH, band=band),
                         settings["dir"], run)
    confirmed = ["%s_%s" % (name, suffix) for name, _, _ in CONFIRMS
                 for suffix in ("decision", "start", "late", "xa", "xb")]
    found.update(ngspice.require(ngspice.figures(output), confirmed))
    for name, dbm, _ in cases:
        drift = check_window(found, name, vdd, kind="confirmation")
        print("confirmation %s at %.2f dBm: comparator %d, OUTP - OUTN %.2f mV at the decision, moved %.3f mV"
              % (name, dbm, found[name + "_decision"], 1e3 * found[name + "_late"], drift))
    for (name, _, expected), (_, dbm, _) in zip(CONFIRMS, cases):
        if found[name + "_decision"] != expected:
            raise ngspice.SimulationError("the comparator does not confirm a trip at %.2f dBm (%d at %.2f dBm)"
                                          % (trip, found[name + "_decision"], dbm))
    for name, (detector, replica), level, dbm in zip(BRACKET_NAMES, steps, levels, bracket):
        print("%s at %.2f dBm: pair currents up %.4f and %.4f uA, settled OUTP - OUTN %.2f mV"
              % (name, dbm, 1e6 * detector, 1e6 * replica, 1e3 * level))
    print("trim_code = %d" % code)
    print("turnover_mv = %.3f" % (1e3 * turnover))
    print("trip_ref_dbm = %.3f" % trip)
    print("model_trip_dbm = %.3f" % model_dbm)
    print("model_error_db = %.3f" % abs(model_dbm - trip))


if __name__ == "__main__":
    ngspice.bench("trip", main)
