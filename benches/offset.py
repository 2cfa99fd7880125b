"""Offset before trim, from the bench's own rounded search on one mismatch sample."""

from diecal import afe, ngspice

LEVELS = ("trim_code", "offset_halfsteps", "vdiff_64", "vdiff_below", "vdiff_at", "vdiff_above")
TEMPERATURES = (-40.0, 85.0)
SUPPLIES = (1.08, 1.32)


def measurement(vdd, prefix):
    text = afe.hold("SEARCH", 0, vdd)
    text += afe.differential("vdiff_64", "64", vdd)
    text += afe.refined_search(vdd)
    for name in LEVELS:
        text += 'echo "%s%s = $&%s"\n' % (prefix, name, name)
    return text


def other_temperature(temperature):
    """The far end of the temperature range from the run's own temperature."""
    return max(TEMPERATURES, key=lambda end: abs(end - temperature))


def other_supply(vdd):
    """The far end of the supply range from the run's own supply."""
    return max(SUPPLIES, key=lambda end: abs(end - vdd))


def moves(vdd):
    """Whether a run at this supply also measures the drift.

    The runs at the low supply end hold their code while temperature and supply move to the
    far ends of their ranges. They start at both temperature ends, so both directions of
    the change are covered.
    """
    return abs(vdd - SUPPLIES[0]) < 1e-6


def control(vdd, temperature):
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += measurement(vdd, "")
    if moves(vdd):
        text += "option temp=%g\n" % other_temperature(temperature)
        text += "alter vsupply dc = %g\n" % other_supply(vdd)
        text += measurement(vdd, "moved_")
    return text


def offset_from(result, prefix=""):
    """Offset at code 64, referred to the detector outputs, in mV, and the local step."""
    turnover, step = afe.turnover(result, prefix)
    return 1e3 * (result[prefix + "vdiff_64"] - turnover), 1e3 * step


def main():
    settings = ngspice.signoff_environment()
    vdd, temperature = settings["vdd"], settings["temp"]
    output = ngspice.run(afe.deck("offset search", settings, control(vdd, temperature)),
                         settings["dir"], "offset")
    prefixes = ["", "moved_"] if moves(vdd) else [""]
    result = ngspice.require(ngspice.figures(output), [prefix + name for prefix in prefixes for name in LEVELS])
    offset_mv, step_mv = offset_from(result)
    for prefix in prefixes:
        if result[prefix + "trim_code"] in (0, 127):
            print("note: the search saturated at code %d, so the offset is past the trim range"
                  % result[prefix + "trim_code"])
    print("trim_code = %d" % result["trim_code"])
    print("step_mv = %.4f" % step_mv)
    print("offset_mv = %.4f" % offset_mv)
    if moves(vdd):
        moved_mv, _ = offset_from(result, "moved_")
        print("offset at %g C and %g V, then at %g C and %g V with the code held"
              % (temperature, vdd, other_temperature(temperature), other_supply(vdd)))
        print("drift_mv = %.4f" % (moved_mv - offset_mv))


if __name__ == "__main__":
    ngspice.bench("offset", main)
