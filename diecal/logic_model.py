"""Cycle model of diecal_ctrl: its comparator, the calibration and the level capture."""

from dataclasses import dataclass

from diecal.search import BITS, MID_CODE, TRIM_STEP_MV, _number, difference_mv, rounded_search

SYNC_CYCLES = 2
WAIT_CYCLES = 6
THRESHOLD_MV = 20.0
RESET_CODE = MID_CODE
LEVELS = 16


@dataclass(frozen=True)
class Calibration:
    code: int
    cycles: int


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, got {code!r}")
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code must be 0 to {(1 << BITS) - 1}, got {code}")
    return code


def comparator_high(offset_mv, code, search=False, threshold=False, signal_mv=0.0,
                    step_mv=TRIM_STEP_MV, threshold_mv=THRESHOLD_MV):
    """CMP with these lines applied, high when OUTP - OUTN < 0.

    SEARCH and the threshold leg both sink from OUTN, so they raise OUTP - OUTN, by half a
    step and by threshold_mv. An RF sample pulls OUTP down by signal_mv.
    """
    offset_mv = _number("offset_mv", offset_mv)
    step_mv = _number("step_mv", step_mv)
    signal_mv = _number("signal_mv", signal_mv)
    threshold_mv = _number("threshold_mv", threshold_mv)
    if step_mv <= 0:
        raise ValueError(f"step_mv must be positive, got {step_mv}")
    code = _code(code)

    difference = difference_mv(offset_mv, code, step_mv, step_mv / 2 if search else 0.0)
    if threshold:
        difference += threshold_mv
    return difference - signal_mv < 0


def calibration(offset_mv, step_mv=TRIM_STEP_MV):
    """Final code of the search and the falling CLK edges from reset release to DONE."""
    code = rounded_search(offset_mv, step_mv).code
    return Calibration(code, SYNC_CYCLES + WAIT_CYCLES + BITS)


def captured_levels(samples, start=0):
    """Level in use after each capturing edge, given the LVL word sampled at each edge.

    Every level register holds start before the first edge. A word is taken one edge after
    the second of two equal consecutive samples, so a word seen once never gets through.
    """
    for word in [start, *samples]:
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < LEVELS:
            raise ValueError(f"a level word must be 0 to {LEVELS - 1}, got {word!r}")

    sample = previous = level = start
    levels = []
    for word in samples:
        if sample == previous:
            level = sample
        previous, sample = sample, word
        levels.append(level)
    return levels
