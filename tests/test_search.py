import math

import pytest

from diecal.search import TRIM_STEP_MV, rounded_search, sar

STEP = TRIM_STEP_MV


def sweep(search_unit_mv=None):
    offsets = [-40.0 + 0.0137 * index for index in range(5840)]
    return [rounded_search(offset, STEP, search_unit_mv) for offset in offsets]


# known offsets

@pytest.mark.parametrize(
    "offset, code, residual",
    [
        (10.1, 77, 0.35),
        (-10.1, 51, -0.35),
        (10.6, 78, 0.1),
        (-10.6, 50, -0.1),
        (0.2, 64, 0.2),
        (-0.2, 64, -0.2),
    ],
)
def test_known_offset(offset, code, residual):
    result = rounded_search(offset)
    assert result.code == code
    assert result.residual_mv == pytest.approx(residual, abs=1e-9)


def test_positive_offset_raises_code():
    assert rounded_search(5.0).code > 64
    assert rounded_search(-5.0).code < 64


# centred residual

def test_residual_within_half_step():
    results = sweep()
    assert max(abs(result.residual_mv) for result in results) <= STEP / 2 + 1e-9


def test_residual_mean_is_zero():
    results = sweep()
    mean = sum(result.residual_mv for result in results) / len(results)
    assert abs(mean) < 0.02


def test_truncating_search_would_be_caught():
    results = sweep(search_unit_mv=0.0)
    mean = sum(result.residual_mv for result in results) / len(results)
    assert mean == pytest.approx(STEP / 2, abs=0.02)


def test_search_unit_on_wrong_side_would_be_caught():
    results = sweep(search_unit_mv=-STEP / 2)
    mean = sum(result.residual_mv for result in results) / len(results)
    assert mean == pytest.approx(STEP, abs=0.02)


# keep rule

def test_keep_on_low():
    # CMP high above code 80 must end at 80
    assert sar(lambda code: code > 80) == 80
    assert sar(lambda code: code > 17) == 17


def test_keep_on_high_would_be_caught():
    inverted = sar(lambda code: not code > 80)
    assert inverted != 80


# saturation

def test_saturates_high():
    result = rounded_search(60.0)
    assert result.code == 127
    assert result.residual_mv == pytest.approx(60.0 - 63 * STEP)


def test_saturates_low():
    result = rounded_search(-60.0)
    assert result.code == 0
    assert result.residual_mv == pytest.approx(-60.0 + 64 * STEP)


# bad inputs

@pytest.mark.parametrize("offset", [None, "3.0", math.nan, math.inf, True])
def test_bad_offset_raises(offset):
    with pytest.raises((TypeError, ValueError), match="offset_mv"):
        rounded_search(offset)


@pytest.mark.parametrize("step", [None, "0.75", 0.0, -0.75])
def test_bad_step_raises(step):
    with pytest.raises((TypeError, ValueError), match="step_mv"):
        rounded_search(1.0, step)
