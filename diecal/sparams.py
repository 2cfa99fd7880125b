"""Reduction of the attenuator's S-parameters to the figures of its bench."""

from pathlib import Path

import numpy as np
import skrf

from diecal.states import STATES

STEPS = [str(k) for k in range(16)]
COLUMNS = 9


def network_from_arrays(frequency_hz, s, name="state"):
    """A two-port skrf.Network from frequencies and an (n, 2, 2) S array."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency_hz.ndim != 1 or len(frequency_hz) < 2:
        raise ValueError("%s: needs at least two frequency points" % name)
    if s.shape != (len(frequency_hz), 2, 2):
        raise ValueError("%s: S array has shape %s, not (%d, 2, 2)" % (name, s.shape, len(frequency_hz)))
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(s))):
        raise ValueError("%s: S-parameters hold NaN or infinite values" % name)
    if np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("%s: frequencies do not rise" % name)
    frequency = skrf.Frequency.from_f(frequency_hz, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=50, name=name)


def read_wrdata(path, name=None):
    """Reads an ngspice wrdata file of frequency and S11 S21 S12 S22 (real, imaginary)."""
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise FileNotFoundError("%s: S-parameter file %s is missing" % (name, path))
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError("%s: %s is not a table of numbers (%s)" % (name, path, error))
    if data.shape[1] != COLUMNS:
        raise ValueError("%s: %s has %d columns, not %d" % (name, path, data.shape[1], COLUMNS))
    s = np.empty((len(data), 2, 2), dtype=complex)
    # wrdata writes frequency, then real and imaginary part of each vector
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return network_from_arrays(data[:, 0], s, name)


def read_states(folder, pattern="sp_{state}.txt", states=STATES):
    """Every state's network from one folder, failing on the first missing one."""
    folder = Path(folder)
    missing = [state for state in states if not (folder / pattern.format(state=state)).is_file()]
    if missing:
        raise FileNotFoundError("S-parameters of states %s are missing in %s" % (", ".join(missing), folder))
    return {state: read_wrdata(folder / pattern.format(state=state), state) for state in states}


def attenuation_db(network):
    """Attenuation |S21| in positive dB at every frequency."""
    return -20 * np.log10(np.abs(network.s[:, 1, 0]))


def at_frequency(network, values, frequency_hz):
    """Values on the network's grid interpolated to one frequency inside it."""
    grid = network.f
    if not grid[0] <= frequency_hz <= grid[-1]:
        raise ValueError("%s: %.4g Hz lies outside %.4g to %.4g Hz" % (network.name, frequency_hz, grid[0], grid[-1]))
    return float(np.interp(frequency_hz, grid, values))


def worst_over_band(frequency_hz, values, band_hz):
    """Largest value with its frequency, over the points inside the band."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequency_hz >= band_hz[0]) & (frequency_hz <= band_hz[1])
    if not np.any(inside):
        raise ValueError("no frequency point lies in %.4g to %.4g Hz" % tuple(band_hz))
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("values in the band are not finite")
    index = np.flatnonzero(inside)[np.argmax(values[inside])]
    return float(values[index]), float(frequency_hz[index])


def relative_attenuation_db(networks):
    """Attenuation of states 0 to 15 less that of state 0, one row a state."""
    missing = [state for state in STEPS if state not in networks]
    if missing:
        raise KeyError("states %s are missing" % ", ".join(missing))
    reference = networks["0"]
    for state in STEPS:
        if not np.array_equal(networks[state].f, reference.f):
            raise ValueError("state %s has another frequency grid than state 0" % state)
    attenuation = np.array([attenuation_db(networks[state]) for state in STEPS])
    return attenuation - attenuation[0]


def rms_error_db(networks, band_hz=(22e9, 26e9)):
    """Worst over the band of the RMS over the states of relative attenuation minus k dB."""
    relative = relative_attenuation_db(networks)
    error = relative - np.arange(len(STEPS))[:, None]
    rms = np.sqrt(np.mean(error ** 2, axis=0))
    return worst_over_band(networks["0"].f, rms, band_hz)


def isolation_db(networks, frequency_hz=24e9):
    off = networks["off"]
    return at_frequency(off, attenuation_db(off), frequency_hz)


def insertion_loss_db(networks, frequency_hz=24e9):
    reference = networks["0"]
    return at_frequency(reference, attenuation_db(reference), frequency_hz)


def input_reflection_db(network, frequency_hz=24e9):
    """|S11| in dB, 0 dB for a lossless open or short."""
    return at_frequency(network, 20 * np.log10(np.abs(network.s[:, 0, 0])), frequency_hz)


def attenuation_table(networks, frequency_hz=24e9):
    """Rows of state, attenuation, relative attenuation, step error and |S11|, all in dB."""
    reference = insertion_loss_db(networks, frequency_hz)
    rows = []
    for state in STATES:
        network = networks[state]
        loss = at_frequency(network, attenuation_db(network), frequency_hz)
        relative = loss - reference
        error = relative - int(state) if state in STEPS else float("nan")
        rows.append((state, loss, relative, error, input_reflection_db(network, frequency_hz)))
    return rows
