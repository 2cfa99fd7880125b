"""A re-trim entered from monitoring with a +3 dBm sample at RFIN, the logic's netlist co-simulated."""

import math
import os
from pathlib import Path

from benches import calibration, channel
from benches.offstate import pair_probes
from diecal import afe, logic_model, ngspice, waveforms

ROOT = Path(__file__).resolve().parent.parent

EN_US = 1.0
CLOCK_US = 1.0
PERIOD_SELECT = 0
SAMPLE_DBM = 3.0

# RETRIM rises a quarter cycle after a falling edge, well after the reset release, so the
# re-trim falls due on an edge that the bench knows without reading BIAS_OK.
RETRIM_US = 10.25

# The sample's pull-down is set up in two parts, because a 24 GHz carrier costs about 17 CPU-seconds
# a nanosecond with the logic co-simulated. After the last decision of monitoring, two sinks draw
# the pair's mean current step under the carrier from OUTP and OUTN, which a short carrier window
# of the front end alone measures first, so the output stands at its settled level with the sample
# on. The sinks drop to zero as the carrier starts, 10 ns before the edge that turns the attenuator
# off, and the carrier stops 5 ns after that edge: 360 whole periods, so the source ends at zero.
# The carrier is drawn point by point, 14 points a period, because the run's 50 ns maximum step is
# a whole number of carrier periods, and a sine source was stepped over at one phase.
FORCE_AFTER_DECISION_NS = 30.0
POINTS_PER_PERIOD = 14
SAMPLE_BEFORE_NS = 10.0
SAMPLE_AFTER_NS = 5.0
AFTER_BLIND_US = 2.5
READ_NS = 100.0
DECISION_NS = 500.0

WAVES = ["en", "bias_ok", "done", "alarm", "search", "off", "outp", "outn", "code"]
SAVED = ["v(en)", "v(xchan.bias_ok)", "v(done)", "v(alarm)", "v(xchan.search)", "v(xchan.off)",
         "v(xchan.xafe.outp)", "v(xchan.xafe.outn)", "code"]


def due_edge_us():
    """The falling CLK edge on which the first re-trim falls due, with RETRIM rising at RETRIM_US.

    Falling edges come at whole microseconds. The mode synchroniser takes RETRIM on the
    next two edges, and the period count then runs a whole period.
    """
    first = math.ceil(RETRIM_US / CLOCK_US)
    return CLOCK_US * (first + logic_model.MODE_SYNC_CYCLES - 1 + logic_model.retrim_period(PERIOD_SELECT))


def window():
    """Start and stop of the carrier, in seconds."""
    due = due_edge_us() * 1e-6
    return due - SAMPLE_BEFORE_NS * 1e-9, due + SAMPLE_AFTER_NS * 1e-9


def carrier_points(amplitude, start, stop):
    """PWL pairs of the carrier between start and stop, zero outside, as continuation lines."""
    count = int(round((stop - start) * afe.CARRIER_HZ * POINTS_PER_PERIOD))
    step = 1 / (afe.CARRIER_HZ * POINTS_PER_PERIOD)
    pairs = ["0 0"]
    for index in range(count + 1):
        value = amplitude * math.sin(2 * math.pi * index / POINTS_PER_PERIOD)
        pairs.append("%.12g %.6g" % (start + index * step, 0.0 if index in (0, count) else value))
    pairs.append("%.12g 0" % (stop_us() * 1e-6))
    return "\n+ ".join(" ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8))


def forcing_window():
    """Start of the sinks, after the comparator's last decision of monitoring, and their stop, in seconds."""
    decision = due_edge_us() * 1e-6 - CLOCK_US * 1e-6 / 2
    return decision + FORCE_AFTER_DECISION_NS * 1e-9, window()[0]


def forcing_sources(steps):
    """The two sinks, on between the last decision and the carrier's start."""
    start, stop = forcing_window()
    lines = ["* the sample's settled pull-down, set up before the carrier starts"]
    for name, node, current in (("p", "outp", steps[0]), ("n", "outn", steps[1])):
        lines.append("Iforce_%s xchan.xafe.%s 0 pwl(0 0 %.12g 0 %.12g %.6g %.12g %.6g %.12g 0)"
                     % (name, node, start, start + 1e-9, current, stop, current, stop + 1e-12))
    return "\n".join(lines) + "\n"


def pulldown_control(vdd, probes):
    """The reference state monitored at code 64, and a short window of the sample for the pair's currents."""
    text = afe.hold_state("0", vdd) + afe.hold("EN", 1, vdd) + afe.hold("SEARCH", 0, vdd) + afe.hold("TH_EN", 1, vdd)
    text += "let trial = 64\n" + afe.hold_code("trial", vdd)
    text += "alter @vclk[pwl] = [ 0 %.4f 1 %.4f ]\n" % (vdd, vdd)
    text += "save %s\n" % " ".join(probe for side in channel.SIDES for probe, _ in probes[side])
    return text + channel.predicting_window("sample", SAMPLE_DBM, probes)


def pulldown_steps(settings):
    """Rise of the detector and replica mean currents under the sample, from the front end alone."""
    probes = pair_probes(Path(settings["netlist"]).read_text())
    output = ngspice.run(afe.deck("re-trim, the sample's pair currents", settings, pulldown_control(settings["vdd"], probes)),
                         settings["dir"], "retrim_pulldown")
    found = ngspice.require(ngspice.figures(output), channel.window_labels("sample", probes))
    return channel.current_steps(found, probes, "sample")


def stop_us():
    return due_edge_us() + logic_model.BLIND_CYCLES * CLOCK_US + AFTER_BLIND_US


def testbench(steps):
    start, stop = window()
    amplitude = afe.source_amplitude(SAMPLE_DBM)
    return (calibration.SUPPLY_AND_EN + """
* reference
Vvref vref_source 0 0.6
Rvref vref_source vref 50

* +3 dBm, 24 GHz from a 50 ohm source, on for whole carrier periods only
Vrf rf_source 0 pwl(%(carrier)s)
Rrf rf_source rfin 50

* 1 MHz clock through 50 ohm, 2 ns edges, falling on whole microseconds
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_source clk 50
""" + calibration.LEVEL_0 + """
* re-trim on from RETRIM_US, shortest period
Vretrim retrim_source 0 pwl(0 0 %(retrim)gu 0 %(retrim_top)gu {vdd})
Rretrim retrim_source retrim 50
Vperiod period_source 0 0
Rperiod0 period_source retrim_period0 50
Rperiod1 period_source retrim_period1 50
""" + calibration.PADS + "Cpad_retrim retrim 0 50f\n" + calibration.CHANNEL + """
%(forcing)s""") % {"forcing": forcing_sources(steps), "en": EN_US, "en_top": EN_US + 0.002,
                    "carrier": carrier_points(amplitude, start, stop), "retrim": RETRIM_US, "retrim_top": RETRIM_US + 0.002}


def control(vdd, data_file):
    half = vdd / 2
    code = " + ".join("%d*(v(xchan.trim%d) gt %.4f)" % (2 ** bit, bit, half) for bit in range(7))
    saved = [name for name in SAVED if name != "code"] + ["v(xchan.trim%d)" % bit for bit in range(7)]
    start, stop = window()
    # CPU time at the carrier's start and stop and at the end, for the bench's cost
    return ("set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            "save %s\n" % " ".join(saved)
            + "stop when time > %.9g\n" % start
            + "tran 20n %gu 0 50n\n" % stop_us()
            + "rusage time\ndelete all\nstop when time > %.9g\nresume\n" % stop
            + "rusage time\ndelete all\nresume\nrusage time\n"
            + "let code = %s\n" % code
            + "wrdata %s %s\n" % (data_file, " ".join(SAVED)))


def deck(settings, data_file, steps):
    image = ngspice.logic_image(calibration.LOGIC_VVP, settings["dir"])
    cells = os.path.expandvars(calibration.CELL_FILE)
    return ("re-trim from monitoring with a sample\n"
            + ngspice.include_lines(settings, *calibration.CHANNEL_FILES, cells)
            + ".param logic_on = 1\n"
            + ".options method=gear reltol=1e-4\n"
            + calibration.logic(image) + testbench(steps)
            + ".control\n" + control(settings["vdd"], data_file) + ".endc\n.end\n")


def code_at(wave, moment):
    return int(round(waveforms.value_at(wave["time"], wave["code"], moment)))


def analyse(wave, vdd):
    """Codes, blind time and the state of the detector outputs around the re-trim."""
    half = vdd / 2
    time = wave["time"]
    due = due_edge_us() * 1e-6
    start, _ = window()

    t_ok = waveforms.first_crossing(time, wave["bias_ok"], half)
    if t_ok > RETRIM_US * 1e-6 - 3 * CLOCK_US * 1e-6:
        raise ngspice.SimulationError("BIAS_OK rose at %.2f us, too late for RETRIM at %.2f us"
                                      % (t_ok * 1e6, RETRIM_US))
    t_search = waveforms.first_crossing(time, wave["search"], half, after=t_ok)
    t_done = waveforms.first_crossing(time, wave["done"], half, after=t_search)
    if t_done > start:
        raise ngspice.SimulationError("DONE came at %.2f us, after the sample started" % (t_done * 1e6))
    t_blind = waveforms.first_crossing(time, wave["done"], half, rising=False, after=t_done)
    if abs(t_blind - due) > 50e-9:
        raise ngspice.SimulationError("DONE fell at %.3f us, not on the due edge at %.3f us, so the sample "
                                      "missed the re-trim's start" % (t_blind * 1e6, due * 1e6))
    t_off = waveforms.first_crossing(time, wave["off"], half, after=t_done)
    t_retrim_search = waveforms.first_crossing(time, wave["search"], half, after=t_blind)
    t_back = waveforms.first_crossing(time, wave["done"], half, after=t_blind)

    alarm_peak = max(level for moment, level in zip(time, wave["alarm"]) if t_done < moment < t_back)
    difference = wave["outp"] - wave["outn"]
    # the first trial of each search is code 64 with SEARCH on and no RF, read just before its decision
    first_enable = waveforms.value_at(time, difference, t_search + DECISION_NS * 1e-9 - 1e-9)
    first_retrim = waveforms.value_at(time, difference, t_retrim_search + DECISION_NS * 1e-9 - 1e-9)
    return {
        "enable_code": code_at(wave, t_done + READ_NS * 1e-9),
        "retrim_code": code_at(wave, t_back + READ_NS * 1e-9),
        "blind_cycles": (t_back - t_blind) / (CLOCK_US * 1e-6),
        "off_delay_ns": (t_off - t_blind) * 1e9,
        "first_trial_us": (t_retrim_search - t_off) * 1e6,
        "pulldown_mv": 1e3 * (waveforms.value_at(time, wave["outp"], forcing_window()[0] - 1e-9)
                              - waveforms.value_at(time, wave["outp"], t_off)),
        "carrier_drift_mv": 1e3 * (waveforms.value_at(time, wave["outp"], t_off) - waveforms.value_at(time, wave["outp"], start)),
        "first_trial_error_mv": 1e3 * (first_retrim - first_enable),
        "alarm_peak": alarm_peak,
    }


def main():
    settings = ngspice.signoff_environment()
    vdd = settings["vdd"]
    data_file = "retrim.data"
    steps = pulldown_steps(settings)
    ngspice.run(deck(settings, data_file, steps), settings["dir"], "retrim")
    wave = waveforms.read_wrdata(Path(settings["dir"]) / data_file, WAVES)
    found = analyse(wave, vdd)

    period = logic_model.retrim_period(PERIOD_SELECT)
    longest = logic_model.RETRIM_PERIODS[-1]
    print("sample: %+.0f dBm, %.0f ns before the due edge at %.0f us to %.0f ns after it"
          % (SAMPLE_DBM, SAMPLE_BEFORE_NS, due_edge_us(), SAMPLE_AFTER_NS))
    print("pair currents up %.3f and %.3f uA under the sample" % (1e6 * steps[0], 1e6 * steps[1]))
    print("outp_pulldown_mv = %.1f" % found["pulldown_mv"])
    print("carrier_drift_mv = %.1f" % found["carrier_drift_mv"])
    print("off_delay_ns = %.1f" % found["off_delay_ns"])
    print("first_trial_us = %.3f" % found["first_trial_us"])
    print("first_trial_error_mv = %.4f" % found["first_trial_error_mv"])
    print("enable_code = %d" % found["enable_code"])
    print("retrim_code = %d" % found["retrim_code"])
    print("blind_cycles = %.2f" % found["blind_cycles"])
    print("blind_percent_%d = %.3f" % (period, 100 * found["blind_cycles"] / period))
    if found["alarm_peak"] > vdd / 2:
        print("ALARM rose between the enable's DONE and the end of the re-trim, so no code difference is given")
    else:
        print("code_difference = %d" % (found["retrim_code"] - found["enable_code"]))
    print("blind_percent = %.3f" % (100 * found["blind_cycles"] / longest))


if __name__ == "__main__":
    ngspice.bench("retrim", main)
