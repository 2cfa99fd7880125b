"""Crossings, averages and settling of sampled waveforms."""

import math

import numpy as np
import pytest

from diecal import waveforms


def ramp():
    time = np.linspace(0.0, 1.0, 101)
    return time, time.copy()


def test_crossing_of_a_ramp_is_interpolated():
    time, values = ramp()
    assert waveforms.first_crossing(time, values, 0.253) == pytest.approx(0.253, abs=1e-9)
    assert waveforms.crossings(time, values, 0.253, rising=False) == []


def test_falling_and_rising_crossings_are_told_apart():
    time = np.linspace(0.0, 2.0, 201)
    values = np.where(time < 1.0, time, 2.0 - time)
    assert waveforms.crossings(time, values, 0.5) == [pytest.approx(0.5)]
    assert waveforms.crossings(time, values, 0.5, rising=False) == [pytest.approx(1.5)]
    assert waveforms.first_crossing(time, values, 0.5, rising=False) == pytest.approx(1.5)


def test_first_crossing_after_a_moment():
    time = np.linspace(0.0, 4.0, 4001)
    values = np.sin(2 * math.pi * time)
    assert waveforms.first_crossing(time, values, 0.0, after=0.1) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(waveforms.WaveformError):
        waveforms.first_crossing(time, values, 2.0)


def test_average_of_a_quarter_duty_pulse():
    time = np.array([0.0, 0.25, 0.25 + 1e-9, 1.0, 1.0 + 1e-9, 1.25, 1.25 + 1e-9, 2.0])
    values = np.array([3.0, 3.0, 0.0, 0.0, 3.0, 3.0, 0.0, 0.0])
    assert waveforms.average(time, values, 0.0, 2.0) == pytest.approx(0.75, rel=1e-6)
    assert waveforms.average(time, values, 1.0, 1.25) == pytest.approx(3.0, rel=1e-6)


def test_average_outside_the_record_fails():
    time, values = ramp()
    with pytest.raises(waveforms.WaveformError):
        waveforms.average(time, values, 0.5, 1.5)
    with pytest.raises(waveforms.WaveformError):
        waveforms.value_at(time, values, -0.1)


def test_settle_time_of_an_exponential_from_either_side():
    tau = 1e-6
    time = np.linspace(0.0, 10e-6, 20001)
    band = 1e-3
    expected = tau * math.log(1.0 / band)
    rising = 1.0 - np.exp(-time / tau)
    falling = 1.0 + np.exp(-time / tau)
    assert waveforms.settle_time(time, rising, 1.0, band, 0.0, 10e-6) == pytest.approx(expected, rel=1e-3)
    assert waveforms.settle_time(time, falling, 1.0, band, 0.0, 10e-6) == pytest.approx(expected, rel=1e-3)
    # a settled record gives its start
    assert waveforms.settle_time(time, np.ones_like(time), 1.0, band, 2e-6, 5e-6) == 2e-6


def test_unsettled_record_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(waveforms.WaveformError):
        waveforms.settle_time(time, time, 0.0, 0.01, 0.0, 1.0)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "w.data", " time v(a) i(b)\n 0 1 2\n 1e-9 3 -4\n 2e-9 5 6\n")
    columns = waveforms.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2.0, -4.0, 6.0]
    assert columns["time"][1] == 1e-9


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1 2\n 2 3\n",
    " time v(a) i(b)\n 0 1 2\n 1 x 3\n 2 3 4\n",
    " time v(a) i(b)\n 0 1 2\n 1 nan 3\n 2 3 4\n",
    " time v(a) i(b)\n 0 1 2\n 2 3 4\n 1 3 4\n",
    " time v(a) i(b)\n 0 1 2\n 1 2\n 2 3 4\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_wrdata(write(tmp_path / "w.data", text), ["a", "b"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waveforms.WaveformError):
        waveforms.read_wrdata(tmp_path / "none.data", ["a"])
