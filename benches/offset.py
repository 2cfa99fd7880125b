"""Offset before trim, found by the bench's own rounded search on one mismatch sample.

After the search at the run's temperature the bench moves to the other end of the
temperature range and finds the offset again, so the drift of a trim held across
that change is printed beside the offset.
"""

import sys

from diecal import afe, ngspice

LEVELS = ("trim_code", "offset_halfsteps", "vdiff_64", "vdiff_below", "vdiff_at", "vdiff_above")
TEMPERATURES = (-40.0, 85.0)


def measurement(vdd, prefix):
    text = afe.hold("SEARCH", 0, vdd)
    text += afe.differential("vdiff_64", "64", vdd)
    text += afe.trim_search(vdd, refine=True)

    # local step around the final code, SEARCH low
    text += afe.differential("vdiff_below", "trim_code - 1", vdd)
    text += afe.differential("vdiff_at", "trim_code", vdd)
    text += afe.differential("vdiff_above", "trim_code + 1", vdd)
    for name in LEVELS:
        text += 'echo "%s%s = $&%s"\n' % (prefix, name, name)
    return text


def other_temperature(temperature):
    """The far end of the temperature range from the run's own temperature."""
    return max(TEMPERATURES, key=lambda end: abs(end - temperature))


def control(vdd, temperature):
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += measurement(vdd, "")
    text += "option temp=%g\n" % other_temperature(temperature)
    text += measurement(vdd, "moved_")
    return text


def offset_from(result, prefix=""):
    """Offset at code 64, referred to the detector outputs, in mV, and the local step."""
    code = result[prefix + "trim_code"]
    span = min(code + 1, 127) - max(code - 1, 0)
    step = (result[prefix + "vdiff_below"] - result[prefix + "vdiff_above"]) / span
    if step <= 0:
        raise ngspice.SimulationError("the trim step is %g V, not positive" % step)
    half = result[prefix + "offset_halfsteps"] - 2 * (code - 64)
    if abs(abs(half) - 0.5) > 1e-6:
        raise ngspice.SimulationError("refining decision gave %g half steps" % half)
    shift = result[prefix + "vdiff_64"] - result[prefix + "vdiff_at"]
    return 1e3 * (shift + half * step / 2), 1e3 * step


def main():
    settings = ngspice.signoff_environment()
    text = afe.deck("offset search", settings, control(settings["vdd"], settings["temp"]))
    output = ngspice.run(text, settings["dir"], "offset")
    names = list(LEVELS) + ["moved_" + name for name in LEVELS]
    result = ngspice.require(ngspice.figures(output), names)
    offset_mv, step_mv = offset_from(result)
    moved_mv, _ = offset_from(result, "moved_")
    for prefix in ("", "moved_"):
        if result[prefix + "trim_code"] in (0, 127):
            print("note: the search saturated at code %d, so the offset is past the trim range"
                  % result[prefix + "trim_code"])
    print("offset at %g C, then at %g C with the same supply"
          % (settings["temp"], other_temperature(settings["temp"])))
    print("trim_code = %d" % result["trim_code"])
    print("step_mv = %.4f" % step_mv)
    print("offset_mv = %.4f" % offset_mv)
    print("drift_mv = %.4f" % (moved_mv - offset_mv))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError) as error:
        print("offset: %s" % error, file=sys.stderr)
        sys.exit(1)
