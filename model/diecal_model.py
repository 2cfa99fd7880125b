"""Model of the Diecal channel's trip power, trim residual and their errors, from block simulations."""

import math
import random
from dataclasses import dataclass, replace

import numpy as np
import skrf

from diecal import search, sparams

Z0_OHMS = 50.0
CARRIER_HZ = 24e9
STATES = [str(k) for k in range(16)]

# Largest sample at RFIN during the search, from the datasheet's absolute maximum ratings
SEARCH_SAMPLE_MAX_DBM = 3.0

# Points on the carrier period for the average over a sine
PHASES = 256


# the search model's check of a number: missing, not a number or not finite fails
_finite = search._number


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError("%s must be positive, not %g" % (name, value))
    return value


def milliwatts(dbm):
    return 10 ** (_finite("power", dbm) / 10)


def dbm(milliwatt):
    return 10 * math.log10(_positive("power", milliwatt))


# Termination voltage

def load_reflection(z_load):
    """Gamma_L = (Z_L - Z0) / (Z_L + Z0) of the on-chip termination."""
    if not np.isfinite(z_load) or z_load == -Z0_OHMS:
        raise ValueError("termination impedance %r is not usable" % (z_load,))
    return (z_load - Z0_OHMS) / (z_load + Z0_OHMS)


def _complex_at(network, values, frequency_hz):
    return complex(sparams.at_frequency(network, values.real, frequency_hz),
                   sparams.at_frequency(network, values.imag, frequency_hz))


def termination_gain(network, z_load, frequency_hz=CARRIER_HZ):
    """Peak voltage at the termination node per square root of available source power, V/sqrt(W).

    network is the two-port from the 50 ohm source to the termination node, measured with a
    50 ohm port in place of the termination. With the termination's own impedance Z_L on
    port 2, the waves of the terminated two-port give
        b2 = S21 a1 / (1 - S22 Gamma_L),   V2 = sqrt(Z0) (1 + Gamma_L) b2,
    and a source of available power P launches a1 = sqrt(2 P) in peak units.
    """
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise TypeError("a two-port skrf.Network is needed, not %r" % (network,))
    s21 = _complex_at(network, network.s[:, 1, 0], frequency_hz)
    s22 = _complex_at(network, network.s[:, 1, 1], frequency_hz)
    gamma = load_reflection(z_load)
    return abs(math.sqrt(Z0_OHMS) * (1 + gamma) * s21 / (1 - s22 * gamma)) * math.sqrt(2)


# Detector response

@dataclass(frozen=True)
class Detector:
    """Quasi-static detector: OUTP against the detector gate, from a DC sweep about its bias.

    The pair's drain node is held by the cascode and its 24 GHz swing is well under a
    millivolt, so the drain current follows the gate at every instant and the output filter
    keeps only its average.
    """
    gate_v: tuple
    outp_v: tuple
    bias_v: float
    gate_transfer: float

    def __post_init__(self):
        gate = np.asarray(self.gate_v, dtype=float)
        outp = np.asarray(self.outp_v, dtype=float)
        if gate.ndim != 1 or gate.shape != outp.shape or len(gate) < 9:
            raise ValueError("the detector sweep needs at least 9 gate and output points of one length")
        if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(outp))):
            raise ValueError("the detector sweep holds values that are not finite")
        if np.any(np.diff(gate) <= 0):
            raise ValueError("the detector sweep's gate voltages do not rise")
        _finite("bias_v", self.bias_v)
        _positive("gate_transfer", self.gate_transfer)

    def drop(self, amplitude_v):
        """Settled fall of OUTP for a gate sine of peak amplitude_v,
        f(V0) - (1/2 pi) integral of f(V0 + A sin(theta)) d theta."""
        amplitude_v = _finite("amplitude", amplitude_v)
        gate = np.asarray(self.gate_v, dtype=float)
        bias = self.bias_v
        if not (gate[0] <= bias - abs(amplitude_v) and bias + abs(amplitude_v) <= gate[-1]):
            raise ValueError("a %.4g V gate amplitude runs outside the swept %.4g to %.4g V"
                             % (amplitude_v, gate[0], gate[-1]))
        curve = np.polynomial.Polynomial.fit(gate - bias, self.outp_v, 8)
        theta = 2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES
        return float(curve(0.0) - np.mean(curve(amplitude_v * np.sin(theta))))

    def largest_amplitude(self):
        gate = np.asarray(self.gate_v, dtype=float)
        return float(min(self.bias_v - gate[0], gate[-1] - self.bias_v))


def output_drop(detector, gain_v_per_root_w, power_dbm):
    """Detector output drop for a sample of power_dbm at the source, in V."""
    amplitude = detector.gate_transfer * gain_v_per_root_w * math.sqrt(1e-3 * milliwatts(power_dbm))
    return detector.drop(amplitude)


def trip_power_dbm(detector, gain_v_per_root_w, threshold_v):
    """Source power at which the detector drop equals the threshold leg's shift.

    After trim the comparator turns over at OUTP - OUTN = 0 and the threshold leg raises
    OUTP - OUTN by threshold_v, so ALARM rises where the drop reaches it.
    """
    threshold_v = _positive("threshold", threshold_v)
    gain_v_per_root_w = _positive("termination gain", gain_v_per_root_w)
    low, high = 0.0, detector.largest_amplitude()
    if detector.drop(high) <= threshold_v:
        raise ValueError("the swept gate range never reaches the %.4g V threshold" % threshold_v)
    for _ in range(60):
        middle = (low + high) / 2
        if detector.drop(middle) < threshold_v:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    watts = (amplitude / (detector.gate_transfer * gain_v_per_root_w)) ** 2
    return dbm(1e3 * watts)


def trip_at_frequency_dbm(detector, network, z_load, gate_transfer, threshold_v, frequency_hz):
    """Trip power at one carrier frequency, with that frequency's termination gain and gate share."""
    gain = termination_gain(network, z_load, frequency_hz)
    return trip_power_dbm(replace(detector, gate_transfer=gate_transfer), gain, threshold_v)


def spread(values):
    """Largest less smallest value."""
    values = [_finite("value", value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs two values or more, not %d" % len(values))
    return max(values) - min(values)


def responsivity_mv_per_mw(threshold_v, trip_dbm):
    """Output drop per milliwatt at the source at the trip level."""
    return 1e3 * _positive("threshold", threshold_v) / milliwatts(trip_dbm)


def state_trip_errors_db(gains):
    """Trip power of each state above the reference state's, less its k dB.

    The detector and threshold are the same in every state, so the trip moves by the ratio of
    termination gains, 20 log10(g_0 / g_k).
    """
    missing = [state for state in STATES if state not in gains]
    if missing:
        raise KeyError("states %s are missing" % ", ".join(missing))
    reference = _positive("gain of state 0", gains["0"])
    return [20 * math.log10(reference / _positive("gain of state %s" % state, gains[state])) - int(state)
            for state in STATES]


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = [_finite("value", value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def leakage_trim_error_mv(detector, off_gain_v_per_root_w, sample_dbm=SEARCH_SAMPLE_MAX_DBM):
    """Offset that the search trims away in error when a sample leaks through the off attenuator."""
    return 1e3 * output_drop(detector, _positive("off-state gain", off_gain_v_per_root_w), sample_dbm)


def drift_db(trip_dbm, nominal_trip_dbm):
    return _finite("trip", trip_dbm) - _finite("nominal trip", nominal_trip_dbm)


# Trim residual

def decision_noise_mv(comparator_uv, detector_uv):
    """Input-referred noise of one decision: comparator and detector outputs, uncorrelated."""
    return 1e-3 * math.hypot(_positive("comparator noise", comparator_uv), _positive("detector noise", detector_uv))


@dataclass(frozen=True)
class Trim:
    """One sample's trim: final code, static residual and the residual that a decision in use sees."""
    code: int
    residual_mv: float
    in_use_mv: float


def noisy_trim(offset_mv, step_mv, search_unit_mv, noise_mv, seed):
    """The rounded search with a Gaussian noise draw in each decision, then one decision in use.

    The comparator is high when OUTP - OUTN + n < 0 with the trial code and the search unit
    applied (diecal.search.difference_mv), so a draw n of sigma noise_mv can flip a decision
    near the turnover. The residual in use is the static residual plus one more draw.
    """
    offset_mv = _finite("offset", offset_mv)
    step_mv = _positive("trim step", step_mv)
    search_unit_mv = _finite("search unit", search_unit_mv)
    noise_mv = _finite("noise", noise_mv)
    if noise_mv < 0:
        raise ValueError("noise must not be negative, not %g" % noise_mv)
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError("seed must be an integer, not %r" % (seed,))
    draw = random.Random(seed)
    code = search.sar(lambda trial: search.difference_mv(offset_mv, trial, step_mv, search_unit_mv)
                      + draw.gauss(0.0, noise_mv) < 0)
    residual = search.difference_mv(offset_mv, code, step_mv)
    return Trim(code, residual, residual + draw.gauss(0.0, noise_mv))


def residual_mean_mv(step_mv, search_unit_mv, points=4000):
    """Mean static residual over offsets spread evenly across the trim range.

    A search unit of half a step rounds the code and leaves no mean; none truncates and
    leaves half a step, and a whole step leaves minus half a step.
    """
    step_mv = _positive("trim step", step_mv)
    search_unit_mv = _finite("search unit", search_unit_mv)
    span = 60 * step_mv
    offsets = -span / 2 + span * (np.arange(points) + 0.5) / points
    return float(np.mean([search.rounded_search(offset, step_mv, search_unit_mv).residual_mv for offset in offsets]))


def residual_sigma_mv(step_mv, noise_mv):
    """Spread of the residual in use, sqrt(step^2 / 12 + 2 sigma^2).

    The search quantises the offset plus the noise of its last decisions, uniformly over one
    step, and a decision in use adds its own noise again.
    """
    return math.sqrt(_positive("trim step", step_mv) ** 2 / 12 + 2 * _finite("noise", noise_mv) ** 2)


def residual_noise_mv(step_mv, noise_mv):
    """The residual in use at 3 sigma, against its budget."""
    return 3 * residual_sigma_mv(step_mv, noise_mv)
