"""Channel model at the run's corner, fed by block runs: trip power, responsivity and trim figures."""

import argparse
from pathlib import Path

from benches import atten_sp
from diecal import afe, fingers, ngspice, noise, sparams
from diecal.states import STATES, control_words
from model import diecal_model as model

NOMINAL_TEMP = 27.0
BAND_HZ = (22e9, 23e9, 24e9, 25e9, 26e9)
RF_SWEEP = (len(BAND_HZ), BAND_HZ[0], BAND_HZ[-1])
TRIP_BAND_HZ = (22e9, 24e9, 26e9)

# gate sweep
# 40 uA from one gate to the other through their 1 kOhm resistors moves each gate by 40 mV,
# over half again the gate amplitude at the trip, and leaves the shared bias node still.
SWEEP_POINTS = 41
INJECTION_A = 40e-6

# 57 to 64 GHz channel
AFE_60_FILE = afe.BANDS["60"].file
AFE_60 = afe.BANDS["60"].subckt
PATH_60 = "rf_path60"
BAND_60_HZ = tuple(1e9 * k for k in range(57, 65))
RF_SWEEP_60 = (len(BAND_60_HZ), BAND_60_HZ[0], BAND_60_HZ[-1])
TRIP_BAND_60_HZ = (57e9, 60e9, 64e9)
CARRIER_60_HZ = afe.BANDS["60"].carrier_hz
PORT_LINES = ["SER", "REF0", "REF1", "REF2", "REF3", "ATT0", "ATT1", "ATT2", "ATT3", "OFF"]


def comparator_bench(clock="pulse(0 {vdd} 20n 1n 1n 499n 1u)"):
    """A comparator fed from plain sources at the detector output level, so that the detector's own
    noise stays out of its figure, with VCLKDC to hold the clock at a DC level for the noise."""
    return ("* comparator for the noise\n"
            "Vnoise_supply noise_vdd 0 {vdd}\n"
            "Vclk clk_source 0 %s\n"
            "Vclkdc clk_dc clk_source 0\n"
            "Rclk clk_dc clk 50\n"
            "Vinp inp 0 {vdd-0.1} ac 1\n"
            "Vinn inn 0 {vdd-0.1}\n"
            "Xdut inp inn clk q noise_vdd 0 comparator\n"
            "Cload q 0 3f\n" % clock)


def sp_pattern(tag):
    return "sp_%s_{state}.txt" % tag


def rf_deck(settings, temperature, tag):
    """S-parameters of every state, the gate's share of the termination voltage and the
    termination's own impedance, at each point from 22 to 26 GHz."""
    words = control_words()
    vdd = settings["vdd"]
    circuit = atten_sp.control_sources(words["0"], vdd)
    circuit += "\n\n* the termination alone\nVzterm zterm 0 dc 0 ac 1\nXzterm zterm 0 0 %s\n" % afe.termination_parameters()
    runs = ["option temp=%g" % temperature]
    runs += [atten_sp.state_run(state, words[state], vdd, RF_SWEEP, sp_pattern(tag)) for state in STATES]
    runs += ["ac lin %d %g %g" % RF_SWEEP,
             "let gate_transfer = mag(v(xdet.gp)/v(term))",
             "let zterm_real = re(-v(zterm)/i(vzterm))",
             "let zterm_imag = im(-v(zterm)/i(vzterm))"]
    for index in range(len(BAND_HZ)):
        for name in ("gate_transfer", "zterm_real", "zterm_imag"):
            runs += ["let %s_%d = %s[%d]" % (name, index, name, index),
                     'echo "%s_%d = $&%s_%d"' % (name, index, name, index)]
    return atten_sp.DECK.format(includes=ngspice.include_lines(settings), lin=atten_sp.LIN, lout=atten_sp.LOUT,
                                vdd=vdd, controls=circuit, runs="\n".join(runs))


def rf_path(text, subckt=AFE_60, termination="xrterm"):
    """The front end as subcircuit PATH_60 without its termination resistor, and the net that held it.

    The detector must sit on that net, so that the gate's share of its voltage holds whatever
    drives it.
    """
    lines = fingers.logical_lines(text)
    kept, net, detector, inside, found = [], None, None, False, False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if found:
                raise ValueError("%s is defined twice" % subckt)
            inside = found = True
            line = " ".join([words[0], PATH_60] + words[2:])
        elif head == ".ends" and inside:
            inside = False
            line = ".ends " + PATH_60
        elif inside and head == termination:
            if net is not None or len(words) < 4:
                raise ValueError("%s of %s is garbled or listed twice" % (termination, subckt))
            net = words[1].lower()
            continue
        elif inside and head == "xdet":
            detector = words[1].lower() if len(words) > 1 else None
        kept.append(line)
    if not found or inside:
        raise ValueError("no whole subcircuit %s" % subckt)
    if net is None:
        raise ValueError("%s holds no %s" % (subckt, termination))
    if detector != net:
        raise ValueError("the detector of %s sits on %s, not on the termination's net %s" % (subckt, detector, net))
    return "\n".join(kept) + "\n", net


def rf_deck_60(settings, temperature, tag, states=("0",)):
    """S-parameters of the given states from RFIN to the termination node of the 60 GHz front end,
    with the termination taken out and the rest of the front end biased in place, then the gate's
    share of the termination voltage and the termination's own impedance, at each point from 57 to
    64 GHz."""
    words = control_words()
    vdd = settings["vdd"]
    path, net = rf_path(AFE_60_FILE.read_text())
    node = "xpath." + net
    ports = ("rfin vref cmp_clk " + " ".join(PORT_LINES).lower() + " "
             + " ".join("d%d" % k for k in range(7)) + " th_en search en cmp bias_ok vdd 0")
    lines = ["model, 60 GHz RF path from RFIN to the termination node",
             ngspice.include_lines(settings).rstrip("\n"), path.rstrip("\n"), "",
             "* supplies, held lines at the trim code 64 with the threshold leg on",
             "Vsupply vdd 0 %.4f" % vdd,
             "Vvref vref 0 %.4f" % afe.VREF_VOLTS,
             "Vclk cmp_clk 0 0"]
    lines += ["V%s %s 0 dc %g" % (line.lower(), line.lower(), vdd * words["0"][line]) for line in PORT_LINES]
    lines += ["Vd%d d%d 0 dc %g" % (k, k, vdd if k == 6 else 0.0) for k in range(7)]
    lines += ["Vth_en th_en 0 dc %g" % vdd, "Vsearch search 0 dc 0", "Ven en 0 dc %g" % vdd, "",
              "* ports, the second in place of the termination",
              "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
              "Vport2 %s 0 dc 0 ac 1 portnum 2 z0 50" % node,
              "Xpath %s %s" % (ports, PATH_60), "",
              "* the termination alone",
              "Vzterm zterm 0 dc 0 ac 1",
              "Xzterm zterm 0 0 %s" % afe.termination_parameters(AFE_60_FILE), "",
              ".control", "set num_threads=1", "set wr_singlescale", "option temp=%g" % temperature]
    for state in states:
        lines += ["alter v%s dc = %g" % (line.lower(), vdd * words[state][line]) for line in PORT_LINES]
        lines += ["sp lin %d %g %g" % RF_SWEEP_60,
                  "wrdata %s S_1_1 S_2_1 S_1_2 S_2_2" % sp_pattern(tag).format(state=state),
                  "echo state %s done" % state]
    lines += ["ac lin %d %g %g" % RF_SWEEP_60,
              "let gate_transfer = mag(v(xpath.xdet.gp)/v(%s))" % node,
              "let zterm_real = re(-v(zterm)/i(vzterm))",
              "let zterm_imag = im(-v(zterm)/i(vzterm))"]
    for index in range(len(BAND_60_HZ)):
        for name in ("gate_transfer", "zterm_real", "zterm_imag"):
            lines += ["let %s_%d = %s[%d]" % (name, index, name, index),
                      'echo "%s_%d = $&%s_%d"' % (name, index, name, index)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def levels_control(vdd, temperature, with_noise=True):
    """Trim levels, threshold, the detector's gate sweep and its output noise, all with the
    attenuator off and the comparator in reset."""
    text = "option temp=%g\nsave xafe.outp xafe.outn xafe.xdet.gp xafe.xdet.gn\n" % temperature
    text += afe.hold_state("off", vdd) + afe.hold("EN", 1, vdd) + afe.hold("TH_EN", 0, vdd)
    text += afe.hold("SEARCH", 0, vdd)
    for code in (63, 64, 65):
        text += afe.differential("vdiff_at", str(code), vdd) + 'echo "code_%d = $&vdiff_at"\n' % code
    text += afe.hold("SEARCH", 1, vdd) + afe.differential("vdiff_at", "64", vdd)
    text += 'echo "search_64 = $&vdiff_at"\n' + afe.hold("SEARCH", 0, vdd)
    text += afe.hold("TH_EN", 1, vdd) + afe.differential("vdiff_at", "64", vdd)
    text += 'echo "threshold_64 = $&vdiff_at"\n' + afe.hold("TH_EN", 0, vdd)

    text += ("let trial = 64\n" + afe.hold_code("trial", vdd)
             + "dc iinj %(low)g %(high)g %(step)g\n"
             "let gate_p = v(xafe.xdet.gp)\n"
             "let gate_n = v(xafe.xdet.gn)\n"
             "let out_p = v(xafe.outp)\n"
             "let out_n = v(xafe.outn)\n"
             "let k = 0\n"
             "while k < %(points)d\n"
             "  let point = vector(4)\n"
             "  let point[0] = gate_p[k]\n"
             "  let point[1] = gate_n[k]\n"
             "  let point[2] = out_p[k]\n"
             "  let point[3] = out_n[k]\n"
             "  echo sweep $&k $&point\n"
             "  let k = k + 1\n"
             "end\n"
             "destroy all\n"
             % {"low": -INJECTION_A, "high": INJECTION_A, "step": 2 * INJECTION_A / (SWEEP_POINTS - 1),
                "points": SWEEP_POINTS})

    if not with_noise:
        return text
    # devices are silent in transient, so the detector's noise comes from .noise
    return text + noise.detector_output_noise()


INJECTION = """
* current from one detector gate to the other for the gate sweep
Iinj xafe.xdet.gn xafe.xdet.gp dc 0
"""

SWEEP_NAMES = ["point", "detector_noise"]


def levels_deck(settings, temperature, band="24"):
    control = "".join("let %s = 0\n" % name for name in SWEEP_NAMES)
    control += levels_control(settings["vdd"], temperature, BANDS[band]["noise"])
    return afe.deck("model, levels and gate sweep", settings, control, extra=INJECTION, band=afe.BANDS[band])


def comparator_deck(settings, temperature):
    """The comparator's integration time from one decision, then its input-referred noise."""
    vdd = settings["vdd"]
    control = ("set num_threads=1\noption temp=%g\n" % temperature
               + "".join("let %s = 0\n" % name for name in noise.NAMES + ["comparator_noise_uv"])
               + "tran 0.02n 40n 0 0.02n\n"
               + noise.integration_time("xdut", "clk", vdd, "tint") + "destroy all\n"
               + noise.input_noise("xdut", "vinp", "vclkdc", vdd, "tint", "comparator_noise_uv"))
    return ("model, comparator noise\n" + ngspice.include_lines(settings)
            + ".options method=gear reltol=1e-4\n" + comparator_bench()
            + ".control\n" + control + ".endc\n.end\n")


def sweep_lines(text):
    """The gate sweep's points, in order, each checked for its count and numbers."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "sweep":
            if len(words) != 6:
                raise ngspice.SimulationError("garbled sweep line: %s" % line)
            try:
                index, values = int(float(words[1])), [float(word) for word in words[2:]]
            except ValueError:
                raise ngspice.SimulationError("garbled sweep line: %s" % line)
            if index != len(points):
                raise ngspice.SimulationError("sweep point %d came as point %d" % (index, len(points)))
            points.append(values)
    if len(points) != SWEEP_POINTS:
        raise ngspice.SimulationError("the gate sweep printed %d points, not %d" % (len(points), SWEEP_POINTS))
    return points


def detector_from(points, gate_transfer):
    """OUTP against the detector gate. The middle point has no injection, so it is the bias."""
    gate = [point[0] for point in points]
    outp = [point[2] for point in points]
    return model.Detector(tuple(gate), tuple(outp), gate[len(points) // 2], gate_transfer)


BANDS = {
    "24": dict(carrier_hz=model.CARRIER_HZ, points_hz=BAND_HZ, rf_deck=rf_deck, prefix="model", states=STATES,
               noise=True),
    "60": dict(carrier_hz=CARRIER_60_HZ, points_hz=BAND_60_HZ, rf_deck=rf_deck_60, prefix="model60", states=("0",),
               noise=False),
}


class Blocks:
    """What the block runs gave at one temperature."""

    def __init__(self, settings, temperature, tag, band="24"):
        folder = Path(settings["dir"])
        self.band = BANDS[band]
        prefix = self.band["prefix"]
        carrier = self.band["carrier_hz"]
        states = self.band["states"]
        for state in states:
            (folder / sp_pattern(tag).format(state=state)).unlink(missing_ok=True)
        output = ngspice.run(self.band["rf_deck"](settings, temperature, tag), folder, "%s_rf_%s" % (prefix, tag))
        for state in states:
            if "state %s done" % state not in output:
                raise ngspice.SimulationError("the sp analysis of state %s did not finish" % state)
        names = ["%s_%d" % (name, index) for index in range(len(self.band["points_hz"]))
                 for name in ("gate_transfer", "zterm_real", "zterm_imag")]
        found = ngspice.require(ngspice.figures(output), names)
        self.networks = sparams.read_states(folder, sp_pattern(tag), states)
        self.gate_transfers = {}
        self.z_terminations = {}
        for index, frequency in enumerate(self.band["points_hz"]):
            self.gate_transfers[frequency] = found["gate_transfer_%d" % index]
            self.z_terminations[frequency] = complex(found["zterm_real_%d" % index], found["zterm_imag_%d" % index])
        self.z_termination = self.z_terminations[carrier]
        self.gains = {state: model.termination_gain(network, self.z_termination, carrier)
                      for state, network in self.networks.items()}

        output = ngspice.run(levels_deck(settings, temperature, band), folder, "%s_levels_%s" % (prefix, tag))
        levels = ["code_63", "code_64", "code_65", "search_64", "threshold_64"]
        levels += ["detector_noise_uv"] if self.band["noise"] else []
        found.update(ngspice.require(ngspice.figures(output), levels))
        self.detector = detector_from(sweep_lines(output), self.gate_transfers[carrier])
        self.step_v = (found["code_63"] - found["code_65"]) / 2
        self.search_unit_v = found["search_64"] - found["code_64"]
        self.threshold_v = found["threshold_64"] - found["code_64"]
        self.detector_noise_uv = found.get("detector_noise_uv")
        self.trip_dbm = model.trip_power_dbm(self.detector, self.gains["0"], self.threshold_v)

    def trip_at(self, frequency_hz):
        """The reference state's trip at another carrier frequency of its band."""
        return model.trip_at_frequency_dbm(self.detector, self.networks["0"], self.z_terminations[frequency_hz],
                                           self.gate_transfers[frequency_hz], self.threshold_v, frequency_hz)


def comparator_noise_uv(settings, temperature):
    output = ngspice.run(comparator_deck(settings, temperature), Path(settings["dir"]), "model_comparator")
    return ngspice.require(ngspice.figures(output), ["comparator_noise_uv"])["comparator_noise_uv"]


def model_trip_dbm(settings, band="24"):
    """The model's trip power in the reference state at the run's corner, for the trip bench."""
    return Blocks(settings, settings["temp"], "run", band).trip_dbm


def drift(settings, blocks, band="24"):
    """The trip at 27 C and the drift against it, at typical, where the drift row sweeps temperature."""
    temperature = settings["temp"]
    nominal = blocks if temperature == NOMINAL_TEMP else Blocks(settings, NOMINAL_TEMP, "nominal", band)
    print("trip_nominal_dbm = %.3f" % nominal.trip_dbm)
    print("trip_drift_db = %.3f" % model.drift_db(blocks.trip_dbm, nominal.trip_dbm))


def main_60(settings):
    """The 57 to 64 GHz channel: its trip in the reference state, the spread over the band and the drift.

    Its detector, trim DAC and comparator are the 24 GHz channel's cells, so the trim figures are
    that channel's, and its states and off state have their own benches.
    """
    temperature = settings["temp"]
    blocks = Blocks(settings, temperature, "run", "60")
    print("model of the 57 to 64 GHz channel at %g C, %g V, corner %s" % (temperature, settings["vdd"],
                                                                          settings["corner"]))
    print("termination %.2f%+.2fj ohm, gate transfer %.4f, reference gain %.4f V/sqrt(W) at 60 GHz"
          % (blocks.z_termination.real, blocks.z_termination.imag, blocks.detector.gate_transfer, blocks.gains["0"]))
    print("trip_dbm = %.3f" % blocks.trip_dbm)
    band = [blocks.trip_at(frequency) for frequency in TRIP_BAND_60_HZ]
    for frequency, trip in zip(TRIP_BAND_60_HZ, band):
        print("trip_%dghz_dbm = %.3f" % (round(frequency / 1e9), trip))
    print("trip_band_db = %.3f" % model.spread(band))
    if settings["corner"] == "tt":
        drift(settings, blocks, "60")
    print("threshold_mv = %.3f" % (1e3 * blocks.threshold_v))
    print("gate_transfer = %.4f" % blocks.detector.gate_transfer)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model")
    parser.add_argument("--band", choices=sorted(BANDS), default="24")
    # read by signoff_environment from the command line
    parser.add_argument("--fixtures")
    band = parser.parse_args(argv).band
    settings = ngspice.signoff_environment()
    if band == "60":
        return main_60(settings)
    temperature = settings["temp"]
    blocks = Blocks(settings, temperature, "run")
    comparator_uv = comparator_noise_uv(settings, temperature)

    step_mv = 1e3 * blocks.step_v
    search_unit_mv = 1e3 * blocks.search_unit_v
    noise_mv = model.decision_noise_mv(comparator_uv, blocks.detector_noise_uv)
    errors = model.state_trip_errors_db(blocks.gains)
    leak_mv = model.leakage_trim_error_mv(blocks.detector, blocks.gains["off"])

    print("model at %g C, %g V, corner %s" % (temperature, settings["vdd"], settings["corner"]))
    print("termination %.2f%+.2fj ohm, gate transfer %.4f, reference gain %.4f V/sqrt(W)"
          % (blocks.z_termination.real, blocks.z_termination.imag, blocks.detector.gate_transfer, blocks.gains["0"]))
    print("state trip errors (dB): " + " ".join("%.3f" % error for error in errors))
    print("trip_dbm = %.3f" % blocks.trip_dbm)
    band = [blocks.trip_at(frequency) for frequency in TRIP_BAND_HZ]
    for frequency, trip in zip(TRIP_BAND_HZ, band):
        print("trip_%dghz_dbm = %.3f" % (round(frequency / 1e9), trip))
    print("trip_band_db = %.3f" % model.spread(band))
    # the drift against 27 C at typical, where the responsivity row sweeps temperature
    if settings["corner"] == "tt":
        drift(settings, blocks)
    print("responsivity_mv_per_mw = %.3f" % model.responsivity_mv_per_mw(blocks.threshold_v, blocks.trip_dbm))
    print("threshold_mv = %.3f" % (1e3 * blocks.threshold_v))
    print("step_mv = %.4f" % step_mv)
    print("search_unit_mv = %.4f" % search_unit_mv)
    print("comparator_noise_uv = %.1f" % comparator_uv)
    print("detector_noise_uv = %.1f" % blocks.detector_noise_uv)
    print("decision_noise_mv = %.4f" % noise_mv)
    print("residual_mean_mv = %.4f" % model.residual_mean_mv(step_mv, search_unit_mv))
    print("residual_sigma_mv = %.4f" % model.residual_sigma_mv(step_mv, noise_mv))
    print("residual_noise_mv = %.4f" % model.residual_noise_mv(step_mv, noise_mv))
    print("state_trip_error_db = %.3f" % model.worst_magnitude(errors))
    print("leak_trim_error_uv = %.4f" % (1e3 * leak_mv))


if __name__ == "__main__":
    ngspice.bench("model", main)
