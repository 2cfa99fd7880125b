"""Detector output for 0 dBm at the attenuator input, reference state."""

from diecal import afe, ngspice

FULL_DBM = 0.0

# The drop passes its 20 mV 2.4 times over in 15 ns at ss_hot, so the window stops there.
# The responsivity at the trip level, which needs settled samples, is the model's.
WINDOW_NS = 15.0


def control(vdd):
    text = afe.hold_state("0", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.hold("SEARCH", 0, vdd)
    text += afe.differential("vdiff_quiet", "64", vdd)
    text += 'echo "quiet_vdiff = $&vdiff_quiet"\n'
    text += afe.rf_window(FULL_DBM, WINDOW_NS, vdd, None, decide=False)
    text += 'echo "full_late = $&diff_late"\n'
    return text


def drop_mv(found):
    """Output drop at 0 dBm when the window ends.

    At 0 dBm the output swings far enough to leave the single-pole settling that an
    extrapolation assumes, so the figure is the drop reached in the window, which the
    settled drop can only exceed.
    """
    return 1e3 * (found["quiet_vdiff"] - found["full_late"])


def main():
    settings = ngspice.signoff_environment()
    text = afe.deck("detector output", settings, control(settings["vdd"]))
    output = ngspice.run(text, settings["dir"], "detector")
    found = ngspice.require(ngspice.figures(output), ["quiet_vdiff", "full_late"])
    print("drop at the end of the %g ns window" % WINDOW_NS)
    print("vdiff_mv = %.3f" % drop_mv(found))


if __name__ == "__main__":
    ngspice.bench("detector", main)
