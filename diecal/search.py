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


class Dac(float):
    """A trim step that carries the seven bit weights of one DAC, in mV.

    Its value is the mean step over the whole range, (sum of the weights) / 127. It passes every
    check of a step as the number it is, so the search here and the model's noisy search take a
    measured DAC wherever they take a step, and difference_mv then adds its own weights.
    """

    def __new__(cls, weights_mv):
        weights = tuple(weights_mv) if weights_mv is not None else ()
        if len(weights) != BITS:
            raise ValueError(f"a DAC needs {BITS} bit weights, got {len(weights)}")
        for bit, weight in enumerate(weights):
            weight = _number(f"weight of bit {bit}", weight)
            if weight <= 0:
                raise ValueError(f"the weight of bit {bit} must be positive, got {weight}")
        dac = super().__new__(cls, sum(weights) / (2 ** BITS - 1))
        dac.weights_mv = tuple(float(weight) for weight in weights)
        return dac

    def level_mv(self, code):
        """Shift of OUTP - OUTN from code 0, summed over the set bits."""
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
            raise ValueError(f"code must be an integer from 0 to {2 ** BITS - 1}, got {code!r}")
        return sum(weight for bit, weight in enumerate(self.weights_mv) if code >> bit & 1)

    def step_mv(self, code):
        """Step from code - 1 to code."""
        return self.level_mv(code) - self.level_mv(code - 1)


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if isinstance(value, Dac):
        return value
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
    """OUTP - OUTN at the comparator with the given code applied.

    step_mv is a number for a linear DAC, or a Dac with its own bit weights.
    """
    if isinstance(step_mv, Dac):
        return offset_mv - (step_mv.level_mv(code) - step_mv.level_mv(MID_CODE)) + search_unit_mv
    return offset_mv - (code - MID_CODE) * step_mv + search_unit_mv


# carries into bits 4 to 6, where a binary array's mismatch shows most
MAJOR_CARRIES = tuple(code for code in range(1, 2 ** BITS) if code % 16 == 0)


def carry_step_error_lsb(dac, carries=MAJOR_CARRIES):
    """The step error of largest magnitude at the given carries, with its sign, in mean steps.

    The error of a step is the step less the DAC's mean step over the whole range.
    """
    if not isinstance(dac, Dac):
        raise TypeError(f"a Dac is needed, got {dac!r}")
    if not carries:
        raise ValueError("no carries to check")
    errors = [(dac.step_mv(code) - dac) / dac for code in carries]
    return max(errors, key=abs)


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
