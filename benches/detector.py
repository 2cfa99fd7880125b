"""Detector output for 0 dBm at the attenuator input, and its responsivity at the trip level."""

from diecal import afe, ngspice

FULL_DBM = 0.0
TRIP_DBM = -15.0

# name, power, window and sample spacing in ns
# The full-power drop needs only its 20 mV, which it passes 2.4 times over in 15 ns at ss_hot,
# so that window takes no samples for extrapolation. The trip window's samples lie 17.5 ns apart, a
# quarter of the output time constant at ss.
WINDOWS = (("full", FULL_DBM, 15.0, None), ("trip", TRIP_DBM, 45.0, 17.5))


def samples(spacing_ns):
    return ("early", "middle", "late") if spacing_ns else ("late",)


def control(vdd):
    text = afe.hold_state("0", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.hold("SEARCH", 0, vdd)
    text += afe.differential("vdiff_quiet", "64", vdd)
    text += 'echo "quiet_vdiff = $&vdiff_quiet"\n'
    for name, dbm, window_ns, spacing_ns in WINDOWS:
        text += afe.rf_window(dbm, window_ns, vdd, spacing_ns, decide=False)
        for sample in samples(spacing_ns):
            text += 'echo "%s_%s = $&diff_%s"\n' % (name, sample, sample)
    return text


def figures_from(found):
    """Output drop at 0 dBm when the window ends, and the settled drop and responsivity at the trip level.

    At 0 dBm the output swings far enough to leave the single-pole settling that the
    extrapolation assumes, so the full-power figure is the drop reached in the window,
    which the settled drop can only exceed.
    """
    drop = {"full": 1e3 * (found["quiet_vdiff"] - found["full_late"])}
    level = afe.settled(found["trip_early"], found["trip_middle"], found["trip_late"])
    drop["trip"] = 1e3 * (found["quiet_vdiff"] - level)
    return drop, drop["trip"] / 10 ** (TRIP_DBM / 10)


def main():
    settings = ngspice.signoff_environment()
    text = afe.deck("detector output", settings, control(settings["vdd"]))
    output = ngspice.run(text, settings["dir"], "detector")
    names = ["quiet_vdiff"] + ["%s_%s" % (name, sample) for name, _, _, spacing_ns in WINDOWS
                               for sample in samples(spacing_ns)]
    found = ngspice.require(ngspice.figures(output), names)
    drop, responsivity = figures_from(found)
    print("full-power drop at the end of the %g ns window; trip-level drop extrapolated to its settled value"
          % WINDOWS[0][2])
    print("vdiff_mv = %.3f" % drop["full"])
    print("trip_level_vdiff_mv = %.3f" % drop["trip"])
    print("responsivity_mv_per_mw = %.1f" % responsivity)


if __name__ == "__main__":
    ngspice.bench("detector", main)
