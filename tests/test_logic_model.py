"""Cycle model of the logic: comparator, calibration and level capture."""

import math

import pytest

from diecal.logic_model import (BLIND_CYCLES, Sequencer, blind_share, calibration, captured_levels, comparator_high,
                                first_retrim_edge, retrim_period)
from diecal.search import BITS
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


# re-trim

def test_retrim_periods_and_blind_share():
    assert [retrim_period(select) for select in range(4)] == [64, 256, 1024, 4096]
    assert BLIND_CYCLES == 9
    assert blind_share(3) == pytest.approx(9 / 4096)
    assert blind_share(3) <= 0.01 < blind_share(0)
    assert first_retrim_edge(0) == 68
    assert first_retrim_edge(3) == 4100


@pytest.mark.parametrize("select", [4, -1, None, True, 1.0, "2"])
def test_garbled_period_fails(select):
    with pytest.raises(ValueError):
        retrim_period(select)


def run(sequencer, edges, retrim=True, period=0, level=0, cmp=False, enabled=True):
    return [sequencer.edge(enabled, retrim, period, level, cmp) for _ in range(edges)]


def test_sequencer_without_retrim_calibrates_once():
    sequencer = Sequencer()
    outputs = run(sequencer, 5000, retrim=False, level=6)
    done = [index + 1 for index, out in enumerate(outputs) if out.done]
    assert done[0] == calibration(0.0).cycles and len(done) == 5000 - 14
    assert outputs[-1].level == 6 and outputs[-1].code == 127


def test_sequencer_retrims_once_a_period():
    sequencer = Sequencer()
    outputs = run(sequencer, first_retrim_edge(1) + 256 + 20, period=1)
    falls = [index + 1 for index in range(1, len(outputs)) if outputs[index - 1].done and not outputs[index].done]
    rises = [index + 1 for index in range(1, len(outputs)) if not outputs[index - 1].done and outputs[index].done]
    assert falls == [first_retrim_edge(1), first_retrim_edge(1) + 256]
    assert [rise - fall for fall, rise in zip(falls, rises[1:])] == [BLIND_CYCLES, BLIND_CYCLES]
    # the search restarts from code 64 with SEARCH low for the wait, as at enable
    blind = outputs[falls[0] - 1:falls[0] + BLIND_CYCLES - 1]
    assert [out.code for out in blind[:3]] == [64, 64, 64]
    assert [out.search for out in blind] == [False, False] + [True] * BITS
    assert all(out.level is None and not out.threshold for out in blind)


def test_sequencer_defers_a_retrim_while_the_decision_is_high():
    sequencer = Sequencer()
    due = first_retrim_edge(0)
    run(sequencer, due - 1)
    high = run(sequencer, 5, cmp=True)
    assert all(out.done and out.alarm for out in high)
    low = sequencer.edge(True, True, 0, 0, False)
    assert not low.done and not low.alarm and low.level is None


def test_sequencer_holds_alarm_and_resets_on_enable():
    sequencer = Sequencer()
    run(sequencer, 40, retrim=False)
    assert sequencer.edge(True, False, 0, 0, True).alarm
    assert not sequencer.edge(False, False, 0, 0, True).alarm
    assert sequencer.outputs().code == 64 and not sequencer.outputs().done


@pytest.mark.parametrize("lines, error", [((1, True, 0, 0, False), TypeError), ((True, True, 0, 16, False), ValueError),
                                          ((True, True, 5, 0, False), ValueError),
                                          ((True, None, 0, 0, False), TypeError)])
def test_sequencer_garbled_lines_fail(lines, error):
    with pytest.raises(error):
        Sequencer().edge(*lines)
