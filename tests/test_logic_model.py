"""Cycle model of the logic: comparator, calibration and level capture."""

import math

import pytest

from diecal.logic_model import calibration, captured_levels, comparator_high
from diecal.search import sar


# comparator, both signs

@pytest.mark.parametrize(
    "offset, code, high",
    [
        (1.0, 64, False),
        (-1.0, 64, True),
        (10.1, 77, False),
        (10.1, 78, True),
        (-10.1, 51, True),
        (-10.1, 50, False),
    ],
)
def test_comparator_at_codes(offset, code, high):
    assert comparator_high(offset, code) is high


def test_search_adds_half_a_step():
    # at code 64 the SEARCH unit of 0.375 mV must carry -0.3 mV to low but not -0.5 mV
    assert comparator_high(-0.3, 64) is True
    assert comparator_high(-0.3, 64, search=True) is False
    assert comparator_high(-0.5, 64, search=True) is True
    assert comparator_high(0.4, 65, search=True) is False
    assert comparator_high(0.35, 65, search=True) is True


def test_threshold_and_sample():
    assert comparator_high(0.0, 64, threshold=True, signal_mv=19.9) is False
    assert comparator_high(0.0, 64, threshold=True, signal_mv=20.1) is True
    assert comparator_high(-1.0, 64, threshold=True, signal_mv=18.9) is False
    assert comparator_high(-1.0, 64, threshold=True, signal_mv=19.1) is True
    assert comparator_high(0.0, 64, signal_mv=0.1) is True


def test_step_is_used():
    assert comparator_high(1.4, 66, step_mv=0.75) is True
    assert comparator_high(1.4, 66, step_mv=0.675) is False


@pytest.mark.parametrize(
    "arguments, error",
    [
        ((None, 64), ValueError),
        (("1.0", 64), TypeError),
        ((math.nan, 64), ValueError),
        ((1.0, 128), ValueError),
        ((1.0, -1), ValueError),
        ((1.0, 64.0), TypeError),
        ((1.0, None), TypeError),
    ],
)
def test_garbled_comparator_inputs_fail(arguments, error):
    with pytest.raises(error):
        comparator_high(*arguments)


def test_zero_step_fails():
    with pytest.raises(ValueError):
        comparator_high(1.0, 64, step_mv=0.0)


# calibration

@pytest.mark.parametrize(
    "offset, code",
    [(10.1, 77), (-10.1, 51), (0.2, 64), (-0.2, 64), (60.0, 127), (-60.0, 0), (-47.999, 0), (47.6, 127)],
)
def test_calibration_code(offset, code):
    assert calibration(offset).code == code


def test_calibration_cycles():
    # two synchroniser cycles, six of settle wait and seven decisions
    assert calibration(3.0).cycles == 15
    assert calibration(-3.0).cycles == 15


def test_half_step_boundary_rounds_up():
    assert calibration(10.125).code == 78
    assert calibration(10.124).code == 77
    assert calibration(-10.125).code == 51
    assert calibration(-10.126).code == 50


def test_search_on_the_comparator_model_gives_the_calibration_code():
    for index in range(2000):
        offset = -50.0 + 0.05 * index
        for step in (0.675, 0.75, 0.825):
            code = sar(lambda trial: comparator_high(offset, trial, search=True, step_mv=step))
            assert code == calibration(offset, step).code


def test_garbled_calibration_input_fails():
    with pytest.raises(ValueError):
        calibration(None)
    with pytest.raises(TypeError):
        calibration("3")


# level capture

def test_one_sample_glitch_is_rejected():
    assert captured_levels([12, 3, 3, 3], start=3) == [3, 3, 3, 3]


def test_word_caught_mid_change_is_rejected():
    assert captured_levels([15, 8, 8, 8], start=7) == [7, 7, 7, 8]


def test_word_held_two_samples_is_taken():
    assert captured_levels([5, 5, 9, 9, 9], start=2) == [2, 2, 5, 5, 9]
    assert captured_levels([9, 9, 5, 5, 5], start=2) == [2, 2, 9, 9, 5]


def test_no_samples():
    assert captured_levels([], start=4) == []


@pytest.mark.parametrize("samples, start", [([16], 0), ([-1], 0), ([True], 0), (["3"], 0), ([3], 16), ([None], 0)])
def test_garbled_level_word_fails(samples, start):
    with pytest.raises(ValueError):
        captured_levels(samples, start)
