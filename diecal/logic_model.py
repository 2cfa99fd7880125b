"""Cycle model of diecal_ctrl: its comparator, the calibration, the level capture and the re-trim."""

from dataclasses import dataclass

from diecal.search import BITS, MID_CODE, TRIM_STEP_MV, _number, difference_mv, rounded_search

SYNC_CYCLES = 2
WAIT_CYCLES = 6
THRESHOLD_MV = 20.0
RESET_CODE = MID_CODE
LEVELS = 16
MODE_SYNC_CYCLES = 2
RETRIM_WAIT_CYCLES = 2
RETRIM_PERIODS = (64, 256, 1024, 4096)
BLIND_CYCLES = RETRIM_WAIT_CYCLES + BITS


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


def retrim_period(select):
    """Cycles from one re-trim to the next for a RETRIM_PERIOD word."""
    if isinstance(select, bool) or not isinstance(select, int) or not 0 <= select < len(RETRIM_PERIODS):
        raise ValueError(f"RETRIM_PERIOD must be 0 to {len(RETRIM_PERIODS) - 1}, got {select!r}")
    return RETRIM_PERIODS[select]


def blind_share(select):
    """Share of the time that the channel is blind, from the attenuator turning off to monitoring."""
    return BLIND_CYCLES / retrim_period(select)


def first_retrim_edge(select):
    """Falling CLK edge after the reset release that starts the first re-trim, RETRIM high throughout.

    The period count starts once the reset synchroniser and the mode synchroniser have passed
    RETRIM, and a re-trim falls due a whole period later.
    """
    return SYNC_CYCLES + MODE_SYNC_CYCLES + retrim_period(select)


@dataclass(frozen=True)
class Outputs:
    code: int
    search: bool
    threshold: bool
    done: bool
    alarm: bool
    level: object


class Sequencer:
    """diecal_ctrl edge by edge, for lock-step checks of the RTL and the netlist.

    edge() takes the lines as the logic samples them on one falling CLK edge and returns the
    outputs after it. level is the captured LVL word while monitoring and None while the
    attenuator is off.
    """

    def __init__(self):
        self.power_down()

    def power_down(self):
        self.sync = [False, False]
        self._clear()

    def _clear(self):
        self.state = "WAIT"
        self.count = 0
        self.code = RESET_CODE
        self.alarm = False
        self.mode_sample = (False, 0)
        self.mode = (False, 0)
        self.since_search = 0
        self.level_sample = self.level_previous = self.level = 0

    def edge(self, enabled, retrim, period, level_word, cmp):
        for name, value in (("enabled", enabled), ("retrim", retrim), ("cmp", cmp)):
            if not isinstance(value, bool):
                raise TypeError(f"{name} must be a bool, got {value!r}")
        retrim_period(period)
        captured_levels([level_word])
        if not enabled:
            self.power_down()
            return self.outputs()
        if not self.sync[1]:
            self.sync = [True, self.sync[0]]
            self._clear()
            return self.outputs()

        retrim_on, select = self.mode
        due = retrim_on and self.since_search >= retrim_period(select) - 1
        start = self.state == "MONITOR" and due and not cmp
        if not retrim_on or start:
            self.since_search = 0
        else:
            self.since_search = min(self.since_search + 1, RETRIM_PERIODS[-1] - 1)
        self.mode = self.mode_sample
        self.mode_sample = (retrim, period)

        if self.state == "WAIT":
            if self.count == WAIT_CYCLES - 1:
                self.state, self.count = "SAR", BITS - 1
            else:
                self.count += 1
        elif self.state == "SAR":
            if cmp:
                self.code &= ~(1 << self.count)
            if self.count == 0:
                self.state = "MONITOR"
            else:
                self.code |= 1 << (self.count - 1)
                self.count -= 1
        else:
            self.alarm = cmp
            if start:
                self.state, self.count, self.code = "WAIT", WAIT_CYCLES - RETRIM_WAIT_CYCLES, RESET_CODE

        if self.level_sample == self.level_previous:
            self.level = self.level_sample
        self.level_previous, self.level_sample = self.level_sample, level_word
        return self.outputs()

    def outputs(self):
        monitoring = self.state == "MONITOR"
        return Outputs(self.code, self.state == "SAR", monitoring, monitoring, self.alarm,
                       self.level if monitoring else None)
