"""Channel model at the run's corner, fed by block runs: trip power, responsivity and trim figures."""

from pathlib import Path

from benches import atten_sp
from diecal import afe, ngspice, noise, sparams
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


def levels_control(vdd, temperature):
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

    # devices are silent in transient, so the detector's noise comes from .noise
    return text + noise.detector_output_noise()


INJECTION = """
* current from one detector gate to the other for the gate sweep
Iinj xafe.xdet.gn xafe.xdet.gp dc 0
"""

SWEEP_NAMES = ["point", "detector_noise"]


def levels_deck(settings, temperature):
    control = "".join("let %s = 0\n" % name for name in SWEEP_NAMES) + levels_control(settings["vdd"], temperature)
    return afe.deck("model, levels and gate sweep", settings, control, extra=INJECTION)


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


class Blocks:
    """What the block runs gave at one temperature."""

    def __init__(self, settings, temperature, tag):
        folder = Path(settings["dir"])
        for state in STATES:
            (folder / sp_pattern(tag).format(state=state)).unlink(missing_ok=True)
        output = ngspice.run(rf_deck(settings, temperature, tag), folder, "model_rf_%s" % tag)
        names = ["%s_%d" % (name, index) for index in range(len(BAND_HZ))
                 for name in ("gate_transfer", "zterm_real", "zterm_imag")]
        found = ngspice.require(ngspice.figures(output), names)
        self.networks = sparams.read_states(folder, sp_pattern(tag))
        self.gate_transfers = {}
        self.z_terminations = {}
        for index, frequency in enumerate(BAND_HZ):
            self.gate_transfers[frequency] = found["gate_transfer_%d" % index]
            self.z_terminations[frequency] = complex(found["zterm_real_%d" % index], found["zterm_imag_%d" % index])
        self.z_termination = self.z_terminations[model.CARRIER_HZ]
        self.gains = {state: model.termination_gain(network, self.z_termination)
                      for state, network in self.networks.items()}

        output = ngspice.run(levels_deck(settings, temperature), folder, "model_levels_%s" % tag)
        found.update(ngspice.require(ngspice.figures(output), ["code_63", "code_64", "code_65", "search_64",
                                                                "threshold_64", "detector_noise_uv"]))
        self.detector = detector_from(sweep_lines(output), self.gate_transfers[model.CARRIER_HZ])
        self.step_v = (found["code_63"] - found["code_65"]) / 2
        self.search_unit_v = found["search_64"] - found["code_64"]
        self.threshold_v = found["threshold_64"] - found["code_64"]
        self.detector_noise_uv = found["detector_noise_uv"]
        self.trip_dbm = model.trip_power_dbm(self.detector, self.gains["0"], self.threshold_v)

    def trip_at(self, frequency_hz):
        """The reference state's trip at another carrier frequency of the band."""
        return model.trip_at_frequency_dbm(self.detector, self.networks["0"], self.z_terminations[frequency_hz],
                                           self.gate_transfers[frequency_hz], self.threshold_v, frequency_hz)


def comparator_noise_uv(settings, temperature):
    output = ngspice.run(comparator_deck(settings, temperature), Path(settings["dir"]), "model_comparator")
    return ngspice.require(ngspice.figures(output), ["comparator_noise_uv"])["comparator_noise_uv"]


def model_trip_dbm(settings):
    """The model's trip power in the reference state at the run's corner, for the trip bench."""
    return Blocks(settings, settings["temp"], "run").trip_dbm


def main():
    settings = ngspice.signoff_environment()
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
        nominal = blocks if temperature == NOMINAL_TEMP else Blocks(settings, NOMINAL_TEMP, "nominal")
        print("trip_nominal_dbm = %.3f" % nominal.trip_dbm)
        print("trip_drift_db = %.3f" % model.drift_db(blocks.trip_dbm, nominal.trip_dbm))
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
