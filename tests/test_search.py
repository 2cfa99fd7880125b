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


# a DAC with its own bit weights

from diecal.search import Dac, MAJOR_CARRIES, carry_step_error_lsb, difference_mv  # noqa: E402

LINEAR = Dac([STEP * 2 ** bit for bit in range(7)])


def test_a_linear_dac_searches_as_the_step_does():
    assert float(LINEAR) == pytest.approx(STEP)
    for offset in (10.1, -10.6, 0.2, -33.3):
        assert difference_mv(offset, 77, LINEAR, 0.375) == pytest.approx(difference_mv(offset, 77, STEP, 0.375))
    assert carry_step_error_lsb(LINEAR) == pytest.approx(0.0, abs=1e-12)


def bit6_heavy(extra_mv):
    return Dac([STEP * 2 ** bit + (extra_mv if bit == 6 else 0.0) for bit in range(7)])


@pytest.mark.parametrize("extra_mv", [0.45, -0.45])
def test_the_midscale_carry_shows_a_heavy_or_light_top_bit(extra_mv):
    dac = bit6_heavy(extra_mv)
    # the 63 to 64 step carries the whole extra, every step's mean a 127th of it
    assert dac.step_mv(64) == pytest.approx(STEP + extra_mv)
    expected = (STEP + extra_mv - float(dac)) / float(dac)
    assert carry_step_error_lsb(dac) == pytest.approx(expected)
    assert (carry_step_error_lsb(dac) > 0) == (extra_mv > 0)
    assert 64 in MAJOR_CARRIES and 32 in MAJOR_CARRIES and 96 in MAJOR_CARRIES


def test_a_heavy_top_bit_moves_the_search_and_its_residual():
    # 0.1 mV above code 64's level: a linear DAC keeps 64, a top bit 0.45 mV heavy too
    dac = bit6_heavy(0.45)
    assert rounded_search(0.1, dac).code == 64
    assert rounded_search(0.1, dac).residual_mv == pytest.approx(0.1)
    # 0.6 mV below it, the linear search takes 63 and leaves -0.6 + 0.75, the heavy bit -0.6 + 1.2
    assert rounded_search(-0.6, STEP).residual_mv == pytest.approx(0.15)
    assert rounded_search(-0.6, dac).code == 63
    assert rounded_search(-0.6, dac).residual_mv == pytest.approx(0.6)


def test_the_models_noisy_search_takes_a_dac():
    from model import diecal_model as model
    dac = bit6_heavy(0.45)
    assert model.noisy_trim(-0.6, dac, STEP / 2, 0.0, 3).residual_mv == pytest.approx(0.6)
    assert model.noisy_trim(-0.6, STEP, STEP / 2, 0.0, 3).residual_mv == pytest.approx(0.15)
    for seed in range(20):
        assert model.noisy_trim(4.2, LINEAR, STEP / 2, 0.2, seed) == model.noisy_trim(4.2, STEP, STEP / 2, 0.2, seed)


@pytest.mark.parametrize("weights", [None, [0.75] * 6, [0.75] * 6 + [math.nan], [0.75] * 6 + [-48.0],
                                     [0.75] * 6 + ["48"]])
def test_a_garbled_dac_fails(weights):
    with pytest.raises((ValueError, TypeError)):
        Dac(weights)


def test_codes_outside_the_dac_fail():
    with pytest.raises(ValueError):
        LINEAR.level_mv(128)
    with pytest.raises(ValueError):
        LINEAR.step_mv(0)
    with pytest.raises(TypeError):
        carry_step_error_lsb(0.75)
