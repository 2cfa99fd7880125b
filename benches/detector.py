"""Detector output for 0 dBm at the attenuator input, reference state."""

from pathlib import Path

from benches import channel
from benches.offstate import pair_probes
from diecal import afe, ngspice

FULL_DBM = 0.0

# The output filter settles with 64 to 77 ns, so a carrier window to the settled level would cost
# about 200 ns of the 3 ps step. The figure is instead the settled fall that the pair's current
# steps hold, read as the 60 GHz channel reads its own (channel.detector_out_mv): a short
# predicting window gives the steps at the quiet output, a second one the smaller steps at the
# level that those hold, and the level that the second steps hold is at or above the settled one.


def predicting_control(vdd, probes):
    """The pair's currents in a short 0 dBm window from the quiet output at code 64."""
    text = channel.detector_hold(vdd) + "let trial = 64\n" + afe.hold_code("trial", vdd)
    text += "save %s\n" % " ".join(probe for side in channel.SIDES for probe, _ in probes[side])
    return text + channel.predicting_window("full", FULL_DBM, probes)


def run(settings, name, title, control):
    return ngspice.run(afe.deck(title, settings, control, extra=channel.FORCING), settings["dir"], name)


def main():
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]
    probes = pair_probes(Path(settings["netlist"]).read_text())

    output = run(settings, "detector_steps", "detector output, 0 dBm steps at the quiet output",
                 predicting_control(vdd, probes))
    found = ngspice.require(ngspice.figures(output), channel.window_labels("full", probes))
    steps = channel.current_steps(found, probes, "full")

    output = run(settings, "detector", "detector output, 0 dBm steps at their forced level",
                 channel.detector_control(vdd, steps, probes, afe.BANDS["24"]))
    found.update(ngspice.require(ngspice.figures(output),
                                 ["quiet_vdiff", "full_vdiff"] + channel.window_labels("held", probes)))
    held = channel.current_steps(found, probes, "held")

    output = run(settings, "detector_held", "detector output, held steps", channel.held_control(vdd, held))
    found.update(ngspice.require(ngspice.figures(output), ["held_vdiff"]))

    print("at 0 dBm the pair currents rise %.4f and %.4f uA from the quiet output, which would hold OUTP - OUTN "
          "%.2f mV lower, and %.4f and %.4f uA from there, which hold it %.2f mV lower"
          % (1e6 * steps[0], 1e6 * steps[1], 1e3 * (found["quiet_vdiff"] - found["full_vdiff"]),
             1e6 * held[0], 1e6 * held[1], channel.detector_out_mv(found)))
    print("vdiff_mv = %.3f" % channel.detector_out_mv(found))


if __name__ == "__main__":
    ngspice.bench("detector", main)
