"""Trip power in the reference state, found on transistors and confirmed by the comparator."""

import math
from concurrent.futures import ThreadPoolExecutor

from benches.model import model_trip_dbm
from diecal import afe, ngspice

SEARCH_WINDOW_NS = 45.0
SPACING_NS = 17.5
BRACKET_DB = (-1.5, 1.5)
CONFIRM_DB = 1.0
SAMPLES = ("early", "middle", "late")

# confirmation windows
# The output time constant is 64 ns at tt. After 130 ns the output 1 dB above the trip stands
# 9 % over the turnover, and the window 1 dB below would alarm on a trip found 1.6 dB high.
CONFIRM_WINDOW_NS = 130.0


def monitoring(vdd):
    return afe.hold("TH_EN", 1, vdd) + afe.hold_state("0", vdd)


def search_control(vdd):
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.refined_search(vdd)
    for name in ("trim_code", "offset_halfsteps", "vdiff_below", "vdiff_at", "vdiff_above"):
        text += 'echo "%s = $&%s"\n' % (name, name)
    return text


def held_code(vdd, code):
    """The final code held with SEARCH low and the reference state monitored."""
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("SEARCH", 0, vdd)
    text += "let trim_code = %d\n" % code + afe.hold_code("trim_code", vdd)
    return text + monitoring(vdd)


def window_control(vdd, code, index, dbm):
    text = held_code(vdd, code)
    text += afe.rf_window(dbm, SEARCH_WINDOW_NS, vdd, SPACING_NS, decide=False)
    for sample in SAMPLES:
        text += 'echo "window%d_%s = $&diff_%s"\n' % (index, sample, sample)
    return text


def confirm_control(vdd, code, name, dbm):
    text = held_code(vdd, code)
    text += afe.rf_window(dbm, CONFIRM_WINDOW_NS, vdd, None)
    return text + 'echo "%s_decision = $&decision"\n' % name


def threshold(found):
    """OUTP - OUTN at which the comparator turns over, within a quarter step."""
    return afe.turnover(found)[0]


def trip_dbm(found, turnover, bracket_dbm):
    """Power at which the settled difference reaches the turnover, interpolated in mW.

    A 45 ns window is under one output time constant, so a comparator search over the
    power would read the trip high. We interpolate the extrapolated settled levels of two
    windows instead, in milliwatts because the detector is square-law there, and let a
    second run confirm it with comparator decisions 1 dB either side.
    """
    levels = [afe.settled(*(found["window%d_%s" % (index, sample)] for sample in SAMPLES))
              for index in range(len(bracket_dbm))]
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


def in_parallel(settings, runs):
    """Independent carrier windows, each in its own ngspice process, so the bench's time is one window's.

    Every window starts from an operating point with the same held lines, as it would in one run.
    """
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(ngspice.run, afe.deck(title, settings, control), settings["dir"], name)
                for name, title, control in runs]
        return "\n".join(job.result() for job in jobs)


def main():
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]

    # the windows bracket the model's trip
    model_dbm = model_trip_dbm(settings)
    bracket = [model_dbm + offset for offset in BRACKET_DB]
    output = ngspice.run(afe.deck("trip, search", settings, search_control(vdd)), settings["dir"], "trip_search")
    found = ngspice.require(ngspice.figures(output),
                            ["trim_code", "offset_halfsteps", "vdiff_below", "vdiff_at", "vdiff_above"])
    code = int(found["trim_code"])
    output = in_parallel(settings, [("trip_window%d" % index, "trip, window %d" % index,
                                     window_control(vdd, code, index, dbm)) for index, dbm in enumerate(bracket)])
    names = ["window%d_%s" % (index, sample) for index in range(len(bracket)) for sample in SAMPLES]
    found.update(ngspice.require(ngspice.figures(output), names))
    turnover = threshold(found)
    trip = trip_dbm(found, turnover, bracket)

    output = in_parallel(settings, [("trip_confirm_%s" % name, "trip, confirmation %s" % name,
                                     confirm_control(vdd, code, name, dbm))
                                    for name, dbm in (("below", trip - CONFIRM_DB), ("above", trip + CONFIRM_DB))])
    decisions = ngspice.require(ngspice.figures(output), ["below_decision", "above_decision"])
    print("comparator %d at %.2f dBm and %d at %.2f dBm"
          % (decisions["below_decision"], trip - CONFIRM_DB, decisions["above_decision"], trip + CONFIRM_DB))
    if decisions["below_decision"] != 0 or decisions["above_decision"] != 1:
        raise ngspice.SimulationError("the comparator does not confirm a trip at %.2f dBm" % trip)
    print("trim_code = %d" % code)
    print("turnover_mv = %.3f" % (1e3 * turnover))
    print("trip_ref_dbm = %.3f" % trip)
    print("model_trip_dbm = %.3f" % model_dbm)
    print("model_error_db = %.3f" % abs(model_dbm - trip))


if __name__ == "__main__":
    ngspice.bench("trip", main)
