import math

import numpy as np
import pytest
import skrf
from scipy.special import i0

from benches import model as bench
from diecal import ngspice, search
from model import diecal_model as model

FREQUENCIES = [23.5e9, 24e9, 24.5e9]


def two_port(s21, s22=0.0, s11=0.0):
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s21
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50)


def square_law(k=10.0, span=0.05, points=41, transfer=1.0):
    """OUTP = 1 - k v^2, so a sine of amplitude A drops it by k A^2 / 2."""
    gate = np.linspace(-span, span, points)
    return model.Detector(tuple(gate), tuple(1.0 - k * gate ** 2), 0.0, transfer)


# termination voltage

def test_matched_through_gives_the_open_circuit_half():
    # 1 W available from 50 ohm: 20 V open circuit, 10 V peak on a matched load
    assert model.termination_gain(two_port(1.0), 50.0) == pytest.approx(10.0, rel=1e-9)
    assert model.termination_gain(two_port(0.5), 50.0) == pytest.approx(5.0, rel=1e-9)


def test_a_100_ohm_termination_takes_two_thirds_of_the_open_circuit_voltage():
    assert model.termination_gain(two_port(1.0), 100.0) == pytest.approx(20.0 * 100 / 150, rel=1e-9)
    assert model.termination_gain(two_port(1.0), 25.0) == pytest.approx(20.0 * 25 / 75, rel=1e-9)


def test_output_mismatch_is_taken_into_account():
    # a through with S22 = 0.2 into Gamma_L = 0.2 adds 1 / (1 - 0.04)
    z_load = 50 * 1.2 / 0.8
    assert model.termination_gain(two_port(1.0, s22=0.2), z_load) == pytest.approx(10 * 1.2 / 0.96, rel=1e-9)


def test_termination_gain_takes_s21_and_s22_not_their_twins():
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.6
    s[:, 1, 0] = 1.0
    s[:, 0, 1] = 0.1
    s[:, 1, 1] = 0.2
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50)
    z_load = 50 * 1.2 / 0.8
    assert model.termination_gain(network, z_load) == pytest.approx(10 * 1.2 / 0.96, rel=1e-9)


def test_termination_gain_rejects_bad_inputs():
    with pytest.raises(TypeError):
        model.termination_gain("network", 50.0)
    with pytest.raises(ValueError):
        model.termination_gain(two_port(1.0), float("nan"))
    with pytest.raises(ValueError):
        model.termination_gain(two_port(1.0), 50.0, frequency_hz=30e9)


# detector response

def test_square_law_drop_is_half_k_a_squared():
    detector = square_law(k=10.0)
    assert detector.drop(0.02) == pytest.approx(10.0 * 0.02 ** 2 / 2, rel=1e-6)
    assert detector.drop(0.0) == pytest.approx(0.0, abs=1e-12)


def test_exponential_drop_follows_the_bessel_function():
    # OUTP = 1 - R I0 exp(v / a): the average current over a sine is I0 i0(A / a)
    a, current_ohms = 0.034, 0.18
    gate = np.linspace(-0.04, 0.04, 41)
    detector = model.Detector(tuple(gate), tuple(1.0 - current_ohms * np.exp(gate / a)), 0.0, 1.0)
    for amplitude in (0.01, 0.025):
        assert detector.drop(amplitude) == pytest.approx(current_ohms * (i0(amplitude / a) - 1), rel=2e-3)


def test_a_detector_that_rises_gives_a_negative_drop():
    gate = np.linspace(-0.05, 0.05, 41)
    detector = model.Detector(tuple(gate), tuple(1.0 + 10.0 * gate ** 2), 0.0, 1.0)
    assert detector.drop(0.02) < 0


def test_detector_rejects_garbled_sweeps():
    gate = tuple(np.linspace(-0.05, 0.05, 41))
    with pytest.raises(ValueError):
        model.Detector(gate, tuple([1.0] * 40 + [float("nan")]), 0.0, 1.0)
    with pytest.raises(ValueError):
        model.Detector(gate[::-1], tuple([1.0] * 41), 0.0, 1.0)
    with pytest.raises(ValueError):
        model.Detector(gate[:5], tuple([1.0] * 5), 0.0, 1.0)
    with pytest.raises(ValueError):
        model.Detector(gate, tuple([1.0] * 41), 0.0, 0.0)
    with pytest.raises(ValueError):
        square_law(span=0.05).drop(0.06)


# trip power

def test_trip_of_a_square_law_detector():
    # drop = k (t g)^2 P / 2, so P = 2 threshold / (k t^2 g^2)
    k, transfer, gain, threshold = 10.0, 0.9, 2.0, 0.02
    detector = square_law(k=k, span=0.2, transfer=transfer)
    watts = 2 * threshold / (k * transfer ** 2 * gain ** 2)
    assert model.trip_power_dbm(detector, gain, threshold) == pytest.approx(10 * math.log10(1e3 * watts), abs=1e-6)


def test_trip_moves_with_the_threshold_and_the_gain():
    detector = square_law(k=10.0, span=0.2)
    base = model.trip_power_dbm(detector, 2.0, 0.02)
    assert model.trip_power_dbm(detector, 2.0, 0.04) == pytest.approx(base + 10 * math.log10(2), abs=1e-6)
    assert model.trip_power_dbm(detector, 4.0, 0.02) == pytest.approx(base - 20 * math.log10(2), abs=1e-6)


def test_trip_fails_when_the_sweep_never_reaches_the_threshold():
    with pytest.raises(ValueError):
        model.trip_power_dbm(square_law(k=10.0, span=0.01), 2.0, 0.02)
    with pytest.raises(ValueError):
        model.trip_power_dbm(square_law(), 2.0, -0.02)


def test_trip_across_the_band_follows_the_gain_and_gate_share_at_each_frequency():
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = [1.0, 0.8, 0.5]
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50)
    detector = square_law(k=10.0, span=0.5, transfer=0.9)
    low = model.trip_at_frequency_dbm(detector, network, 50.0, 0.9, 0.02, FREQUENCIES[0])
    high = model.trip_at_frequency_dbm(detector, network, 50.0, 0.9, 0.02, FREQUENCIES[-1])
    assert low == pytest.approx(model.trip_power_dbm(detector, 10.0, 0.02), abs=1e-6)
    # half the voltage gain at the top of the band: 6 dB more power to trip
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-6)
    # half the gate share on top of it: 6 dB more again
    halved = model.trip_at_frequency_dbm(detector, network, 50.0, 0.45, 0.02, FREQUENCIES[-1])
    assert halved - high == pytest.approx(20 * math.log10(2), abs=1e-6)
    with pytest.raises(ValueError):
        model.trip_at_frequency_dbm(detector, network, 50.0, 0.9, 0.02, 30e9)


def test_spread_in_both_orders():
    assert model.spread([-14.0, -13.2, -13.5]) == pytest.approx(0.8)
    assert model.spread([-13.5, -13.2, -14.0]) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        model.spread([-14.0])
    with pytest.raises(ValueError):
        model.spread([-14.0, float("nan")])


def test_responsivity_and_drift():
    assert model.responsivity_mv_per_mw(0.020, -15.0) == pytest.approx(20.0 / 10 ** -1.5, rel=1e-9)
    assert model.drift_db(-16.0, -14.0) == pytest.approx(-2.0)
    assert model.drift_db(-12.0, -14.0) == pytest.approx(2.0)


# states

def test_state_trip_errors():
    gains = {str(k): 3.0 * 10 ** (-k / 20) for k in range(16)}
    assert all(abs(error) < 1e-9 for error in model.state_trip_errors_db(gains))
    # state 5 attenuates 0.5 dB too much, so its trip sits 0.5 dB higher
    gains["5"] *= 10 ** (-0.5 / 20)
    errors = model.state_trip_errors_db(gains)
    assert errors[5] == pytest.approx(0.5, abs=1e-9)
    assert max(abs(error) for index, error in enumerate(errors) if index != 5) < 1e-9


def test_state_trip_errors_need_every_state():
    gains = {str(k): 1.0 for k in range(15)}
    with pytest.raises(KeyError):
        model.state_trip_errors_db(gains)


def test_worst_magnitude_in_both_orders():
    assert model.worst_magnitude([0.3, -0.6]) == -0.6
    assert model.worst_magnitude([-0.6, 0.3]) == -0.6
    assert model.worst_magnitude([0.7, -0.6]) == 0.7
    with pytest.raises(ValueError):
        model.worst_magnitude([])


def test_leakage_error_is_square_law_in_the_off_gain():
    detector = square_law(k=10.0, span=0.2)
    small = model.leakage_trim_error_mv(detector, 1e-3, 3.0)
    watts = 1e-3 * 10 ** 0.3
    assert small == pytest.approx(1e3 * 10.0 * (1e-3 ** 2) * watts / 2, rel=1e-3)
    assert model.leakage_trim_error_mv(detector, 2e-3, 3.0) == pytest.approx(4 * small, rel=1e-3)


# trim residual

def test_noiseless_trim_equals_the_rounded_search():
    for offset in (-20.3, -0.2, 0.0, 0.2, 7.77, 31.0):
        trim = model.noisy_trim(offset, 0.75, 0.375, 0.0, 1)
        expected = search.rounded_search(offset, 0.75, 0.375)
        assert trim.code == expected.code
        assert trim.residual_mv == pytest.approx(expected.residual_mv, abs=1e-12)
        assert trim.in_use_mv == pytest.approx(expected.residual_mv, abs=1e-12)


def test_noisy_trim_is_repeatable_and_seeded():
    first = model.noisy_trim(3.1, 0.75, 0.375, 0.2, 7)
    assert model.noisy_trim(3.1, 0.75, 0.375, 0.2, 7) == first
    draws = {model.noisy_trim(3.1, 0.75, 0.375, 0.2, seed).in_use_mv for seed in range(20)}
    assert len(draws) == 20


def test_noisy_residual_spread_matches_quantisation_and_noise():
    step, noise = 0.75, 0.2
    offsets = np.linspace(-30, 30, 3001)
    values = [model.noisy_trim(float(offset), step, step / 2, noise, index).in_use_mv
              for index, offset in enumerate(offsets)]
    assert abs(np.mean(values)) < 0.02
    assert np.std(values) == pytest.approx(model.residual_sigma_mv(step, noise), rel=0.05)


def test_residual_mean_of_the_search_unit():
    assert model.residual_mean_mv(0.75, 0.375) == pytest.approx(0.0, abs=0.005)
    assert model.residual_mean_mv(0.75, 0.0) == pytest.approx(0.375, abs=0.005)
    assert model.residual_mean_mv(0.75, 0.75) == pytest.approx(-0.375, abs=0.005)


def test_residual_noise_is_three_sigma_of_quantisation_and_two_draws():
    # sqrt(0.75^2 / 12 + 2 0.2^2) = 0.3562 mV
    assert model.residual_noise_mv(0.75, 0.2) == pytest.approx(3 * 0.35620, rel=1e-4)
    assert model.residual_noise_mv(0.75, 0.0) == pytest.approx(3 * 0.75 / math.sqrt(12), rel=1e-9)
    with pytest.raises(ValueError):
        model.residual_noise_mv(0.75, float("nan"))


def test_decision_noise_adds_in_quadrature():
    assert model.decision_noise_mv(120.0, 160.0) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(ValueError):
        model.decision_noise_mv(-1.0, 160.0)


def test_trim_rejects_garbled_inputs():
    with pytest.raises(TypeError):
        model.noisy_trim(1.0, 0.75, 0.375, 0.2, None)
    with pytest.raises(ValueError):
        model.noisy_trim(float("nan"), 0.75, 0.375, 0.2, 1)
    with pytest.raises(ValueError):
        model.noisy_trim(1.0, 0.0, 0.375, 0.2, 1)
    with pytest.raises(ValueError):
        model.noisy_trim(1.0, 0.75, 0.375, -0.2, 1)


# the bench's reading of its gate sweep

def sweep_text(points=bench.SWEEP_POINTS, skip=None):
    lines = []
    for index in range(points):
        if index == skip:
            continue
        gate = 0.2 + 0.002 * (index - points // 2)
        lines.append("sweep %d %.6f %.6f %.6f %.6f" % (index, gate, 0.4 - gate, 1.0 - 5 * (gate - 0.2) ** 2, 1.0))
    return "noise\n" + "\n".join(lines) + "\ndone\n"


def test_sweep_is_read_with_its_bias_in_the_middle():
    points = bench.sweep_lines(sweep_text())
    detector = bench.detector_from(points, 0.9)
    assert detector.bias_v == pytest.approx(0.2)
    assert detector.drop(0.02) == pytest.approx(5 * 0.02 ** 2 / 2, rel=1e-6)


def test_sweep_with_a_missing_or_garbled_point_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.sweep_lines(sweep_text(skip=7))
    with pytest.raises(ngspice.SimulationError):
        bench.sweep_lines(sweep_text(points=bench.SWEEP_POINTS - 1))
    with pytest.raises(ngspice.SimulationError):
        bench.sweep_lines(sweep_text().replace("sweep 3 ", "sweep 3 x "))
    with pytest.raises(ngspice.SimulationError):
        bench.sweep_lines(sweep_text().replace("sweep 4 0.", "sweep 4 nonsense"))
