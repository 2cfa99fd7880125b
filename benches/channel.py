"""Alarm decisions of the analog channel after the bench's own trim search."""

from diecal import afe, ngspice

SAMPLES = ("early", "middle", "late")

# windows and sample spacings in ns
# At ss_hot the -9 dBm output settles only twice as far as the threshold with a 77 ns time
# constant, and crosses the threshold 53 ns into its window. The alarm window runs 75 ns, which
# leaves it 5 mV past the threshold. The quiet cases settle 4 times or more below the
# threshold, and their 40 ns windows would still alarm on an output settling at twice it.
ALARM_WINDOW = (75.0, 25.0)
QUIET_WINDOW = (40.0, 12.5)

# state, available power at RFIN in dBm (None: RF off), expected alarm
CASES = [
    ("rf_off", "0", None, 0),
    ("ref_above", "0", -9.0, 1),
    ("ref_below", "0", -21.0, 0),
    ("att15", "15", -9.0, 0),
]


def control(vdd):
    text = afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.trim_search(vdd)
    text += 'echo "trim_code = $&trim_code"\n'

    # monitoring: threshold leg on, one window a case
    text += afe.hold("TH_EN", 1, vdd)
    for name, state, dbm, expected in CASES:
        text += afe.hold_state(state, vdd)
        window_ns, spacing_ns = ALARM_WINDOW if expected else QUIET_WINDOW
        text += afe.rf_window(dbm, window_ns, vdd, spacing_ns)
        text += 'echo "%s_decision = $&decision"\n' % name
        for sample in SAMPLES:
            text += 'echo "%s_%s = $&diff_%s"\n' % (name, sample, sample)
    return text


def settled_difference(found, name):
    return afe.settled(*(found["%s_%s" % (name, sample)] for sample in SAMPLES))


def wrong_decisions(found):
    wrong = 0
    for name, _, _, expected in CASES:
        decision = found[name + "_decision"]
        if decision not in (0.0, 1.0):
            raise ngspice.SimulationError("case %s gave decision %g" % (name, decision))
        wrong += int(decision) != expected
    return wrong


def main():
    settings = ngspice.signoff_environment()
    text = afe.deck("channel decisions", settings, control(settings["vdd"]))
    output = ngspice.run(text, settings["dir"], "channel")
    names = ["trim_code"] + ["%s_%s" % (name, suffix) for name, _, _, _ in CASES
                             for suffix in ("decision",) + SAMPLES]
    found = ngspice.require(ngspice.figures(output), names)
    print("trim_code = %d" % found["trim_code"])
    for name, state, dbm, expected in CASES:
        power = "RF off" if dbm is None else "%g dBm" % dbm
        print("case %s: state %s, %s, alarm %d (expected %d), OUTP - OUTN %.2f mV at the decision, "
              "%.2f mV settled" % (name, state, power, found[name + "_decision"], expected,
                                   1e3 * found[name + "_late"], 1e3 * settled_difference(found, name)))
        print("%s_vdiff_mv = %.3f" % (name, 1e3 * found[name + "_late"]))
    print("wrong_decisions = %d" % wrong_decisions(found))


if __name__ == "__main__":
    ngspice.bench("channel", main)
