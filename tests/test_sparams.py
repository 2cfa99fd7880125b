import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from diecal import sparams
from diecal.states import STATES

CASES = Path(__file__).parent / "cases" / "atten_sp"
FREQUENCY = np.linspace(20e9, 28e9, 17)


def network(loss_db, match=0.1, name="state"):
    """A reciprocal two-port with the given |S21| loss, flat or one value a frequency."""
    loss_db = np.broadcast_to(np.asarray(loss_db, dtype=float), FREQUENCY.shape)
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss_db / 20) * np.exp(-0.5j)
    s[:, 0, 0] = s[:, 1, 1] = match
    return sparams.network_from_arrays(FREQUENCY, s, name)


def channel(step_db=1.0, insertion_db=4.0, isolation=55.0, tilt_db=None):
    networks = {}
    for k in range(16):
        loss = insertion_db + step_db * k
        if tilt_db is not None:
            loss = loss + tilt_db * k
        networks[str(k)] = network(loss, name=str(k))
    networks["off"] = network(isolation, match=0.98, name="off")
    return networks


def write_wrdata(path, net):
    s = net.s
    columns = [net.f]
    for i, j in ((0, 0), (1, 0), (0, 1), (1, 1)):
        columns += [s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))


# known answers

def test_ideal_steps_have_no_error():
    error, _ = sparams.rms_error_db(channel())
    assert error == pytest.approx(0, abs=1e-9)


def test_steps_ten_percent_long():
    # error 0.1 k dB, so RMS = 0.1 sqrt(sum k^2 / 16) = 0.1 sqrt(77.5)
    error, _ = sparams.rms_error_db(channel(step_db=1.1))
    assert error == pytest.approx(0.1 * math.sqrt(77.5), rel=1e-6)


def test_gain_instead_of_loss_is_caught():
    error, _ = sparams.rms_error_db(channel(step_db=-1.0))
    assert error == pytest.approx(2 * math.sqrt(77.5), rel=1e-6)


def test_isolation_loss_and_reflection():
    networks = channel(insertion_db=4.0, isolation=52.0)
    assert sparams.insertion_loss_db(networks) == pytest.approx(4.0, abs=1e-9)
    assert sparams.isolation_db(networks) == pytest.approx(52.0, abs=1e-9)
    assert sparams.input_reflection_db(networks["off"]) == pytest.approx(20 * math.log10(0.98), abs=1e-9)
    table = sparams.attenuation_table(networks)
    assert [row[0] for row in table] == STATES
    assert table[5][2] == pytest.approx(5.0, abs=1e-9)


def asymmetric(name="state"):
    """A one-way two-port: S21 of 6 dB loss, S12 of 40 dB, S11 of 0.3 and S22 of 0.7."""
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3
    s[:, 1, 0] = 10 ** (-6 / 20) * np.exp(-0.5j)
    s[:, 0, 1] = 10 ** (-40 / 20) * np.exp(0.25j)
    s[:, 1, 1] = 0.7j
    return sparams.network_from_arrays(FREQUENCY, s, name)


def test_forward_and_reverse_are_not_swapped(tmp_path):
    write_wrdata(tmp_path / "sp_one_way.txt", asymmetric())
    read = sparams.read_wrdata(tmp_path / "sp_one_way.txt")
    assert np.allclose(read.s, asymmetric().s)
    networks = channel()
    networks["0"] = read
    networks["off"] = read
    assert sparams.insertion_loss_db(networks) == pytest.approx(6.0, abs=1e-9)
    assert sparams.isolation_db(networks) == pytest.approx(6.0, abs=1e-9)
    assert sparams.input_reflection_db(read) == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_wrdata_columns_in_their_order(tmp_path):
    # frequency, then S11, S21, S12, S22, each as real and imaginary
    row = np.array([[24e9, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8],
                    [25e9, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]])
    np.savetxt(tmp_path / "sp_row.txt", row)
    s = sparams.read_wrdata(tmp_path / "sp_row.txt").s[0]
    assert s[0, 0] == pytest.approx(0.1 + 0.2j)
    assert s[1, 0] == pytest.approx(0.3 + 0.4j)
    assert s[0, 1] == pytest.approx(0.5 + 0.6j)
    assert s[1, 1] == pytest.approx(0.7 + 0.8j)


# worst over the band

def test_worst_picked_at_either_band_edge():
    values = np.zeros(len(FREQUENCY))
    values[FREQUENCY == 22e9] = 0.4
    values[FREQUENCY == 26e9] = 0.3
    assert sparams.worst_over_band(FREQUENCY, values, (22e9, 26e9)) == (0.4, 22e9)
    values[FREQUENCY == 22e9], values[FREQUENCY == 26e9] = 0.3, 0.4
    assert sparams.worst_over_band(FREQUENCY, values, (22e9, 26e9)) == (0.4, 26e9)


def test_worst_ignores_points_outside_band():
    values = np.where(FREQUENCY > 26e9, 9.0, 0.1)
    assert sparams.worst_over_band(FREQUENCY, values, (22e9, 26e9))[0] == pytest.approx(0.1)


def test_rms_error_worst_frequency():
    # steps 10 % long at 20 GHz falling to exact at 28 GHz, so the band's worst is 22 GHz
    tilt = np.linspace(0.1, 0.0, len(FREQUENCY))
    error, frequency = sparams.rms_error_db(channel(tilt_db=tilt))
    assert frequency == 22e9
    assert error == pytest.approx(tilt[FREQUENCY == 22e9][0] * math.sqrt(77.5), rel=1e-6)
    error, frequency = sparams.rms_error_db(channel(tilt_db=tilt[::-1]))
    assert frequency == 26e9


# bad input

def test_file_round_trip(tmp_path):
    networks = channel(step_db=1.1)
    for state, net in networks.items():
        write_wrdata(tmp_path / ("sp_%s.txt" % state), net)
    read = sparams.read_states(tmp_path)
    assert sparams.rms_error_db(read)[0] == pytest.approx(0.1 * math.sqrt(77.5), rel=1e-6)


def test_missing_state_fails(tmp_path):
    for state, net in channel().items():
        if state != "7":
            write_wrdata(tmp_path / ("sp_%s.txt" % state), net)
    with pytest.raises(FileNotFoundError, match="states 7 are missing"):
        sparams.read_states(tmp_path)


def test_missing_state_in_dictionary_fails():
    networks = channel()
    del networks["15"]
    with pytest.raises(KeyError, match="15"):
        sparams.rms_error_db(networks)


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "sp_3.txt")
    with pytest.raises(ValueError, match="not a table of numbers"):
        sparams.read_wrdata(tmp_path / "sp_3.txt")


def test_short_row_fails():
    with pytest.raises(ValueError, match="columns"):
        sparams.read_wrdata(CASES / "five_columns.txt")


def test_nan_data_fails():
    with pytest.raises(ValueError, match="NaN"):
        sparams.read_wrdata(CASES / "nan.txt")


def test_frequency_outside_grid_fails():
    with pytest.raises(ValueError, match="outside"):
        sparams.insertion_loss_db(channel(), 30e9)
