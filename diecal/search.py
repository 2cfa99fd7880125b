"""Model of the rounded successive-approximation trim search."""

import math
from dataclasses import dataclass

BITS = 7
MID_CODE = 64
TRIM_STEP_MV = 0.75


@dataclass(frozen=True)
class SearchResult:
    code: int
    residual_mv: float


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def sar(comparator_high):
    """Run the 7 decisions from code 64 and return the final code.

    comparator_high(code) is the CMP level with the trial code applied. A set bit sinks
    current from OUTP, and CMP high means OUTP is already below OUTN, so the trial bit is
    kept on CMP low and cleared on CMP high.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not comparator_high(trial):
            code = trial
    return code


def difference_mv(offset_mv, code, step_mv=TRIM_STEP_MV, search_unit_mv=0.0):
    """OUTP - OUTN at the comparator with the given code applied."""
    return offset_mv - (code - MID_CODE) * step_mv + search_unit_mv


def rounded_search(offset_mv, step_mv=TRIM_STEP_MV, search_unit_mv=None):
    """Trim an offset and return the final code and the residual in use.

    offset_mv is OUTP - OUTN at code 64 referred to the detector output, step_mv the
    differential step of one code. During the search SEARCH adds one unit on OUTN, which
    raises OUTP - OUTN by search_unit_mv (half a step unless given), so the search rounds.
    The residual is OUTP - OUTN at the final code with SEARCH released.
    """
    offset_mv = _number("offset_mv", offset_mv)
    step_mv = _number("step_mv", step_mv)
    if step_mv <= 0:
        raise ValueError(f"step_mv must be positive, got {step_mv}")
    if search_unit_mv is None:
        search_unit_mv = step_mv / 2
    search_unit_mv = _number("search_unit_mv", search_unit_mv)

    code = sar(lambda trial: difference_mv(offset_mv, trial, step_mv, search_unit_mv) < 0)
    return SearchResult(code, difference_mv(offset_mv, code, step_mv))
