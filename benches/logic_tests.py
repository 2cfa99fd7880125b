"""cocotb tests of diecal_ctrl against the cycle model in diecal.logic_model."""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from diecal import logic_model
from diecal.search import BITS, TRIM_STEP_MV, difference_mv
from diecal.states import control_words

PERIOD_NS = 1000
READ_NS = 100
COMPARATOR_NS = 20
LVL_SETUP_NS = 5
SEED = 1
OFFSETS = 200
OFFSET_SPAN_MV = 45.0
STEP_RANGE_MV = (0.675, 0.825)
EDGE_LIMIT = 60
DONE_LIMIT_NS = 40 * PERIOD_NS
TIMEOUT_MS = 20

OUTPUTS = [("TRIM", 7), ("SEARCH", 1), ("TH_EN", 1), ("DONE", 1), ("ALARM", 1), ("CMP_CLK", 1),
           ("SER", 1), ("REF", 4), ("ATT", 4), ("OFF", 1), ("BIAS_EN", 1)]
STATE_CODES = {"WAIT": 0, "SAR": 1, "MONITOR": 2}
UNUSED_STATE = 3
WORDS = control_words()


def now_ns():
    return get_sim_time("ns")


def gate_level():
    return os.environ.get("LOGIC_SIM_VIEW") == "gates"


class Record:
    """Checks of one test, appended to the bench's record file when the test ends."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = 0
        self.unknown_outputs = 0
        self.messages = []

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures += 1
            if len(self.messages) < 20:
                self.messages.append("%.0f ns: %s" % (now_ns(), message))
        return passed

    def save(self):
        entry = {"test": self.name, "view": os.environ.get("LOGIC_SIM_VIEW", "rtl"), "checks": self.checks,
                 "failures": self.failures, "unknown_outputs": self.unknown_outputs, "messages": self.messages}
        with open(os.environ["LOGIC_SIM_RECORD"], "a") as handle:
            handle.write(json.dumps(entry) + "\n")


# reading the outputs

def output_bits(dut):
    return {name: str(getattr(dut, name).value) for name, _ in OUTPUTS}


def read(dut):
    """Every output as an integer, or None where a bit is unknown."""
    values = {}
    for name, text in output_bits(dut).items():
        values[name] = int(text, 2) if set(text) <= {"0", "1"} else None
    return values


def attenuator_word(values):
    if any(values[name] is None for name in ("SER", "REF", "ATT", "OFF")):
        return None
    word = {"SER": values["SER"], "OFF": values["OFF"]}
    for bit in range(4):
        word["REF%d" % bit] = values["REF"] >> bit & 1
        word["ATT%d" % bit] = values["ATT"] >> bit & 1
    return word


def word_name(word):
    names = [name for name, known in WORDS.items() if known == word]
    return names[0] if names else str(word)


def check_reset(dut, record, where):
    values = read(dut)
    expected = {"TRIM": logic_model.RESET_CODE, "SEARCH": 0, "TH_EN": 0, "DONE": 0, "ALARM": 0, "CMP_CLK": 0,
                "BIAS_EN": int(str(dut.EN.value) == "1")}
    for name, value in expected.items():
        record.check(values[name] == value, "%s: %s is %s, not %d" % (where, name, values[name], value))
    word = attenuator_word(values)
    record.check(word == WORDS["off"], "%s: attenuator in state %s, not off" % (where, word_name(word)))


def state_of(dut):
    """The sequencer state, read only on the RTL."""
    if gate_level():
        return None
    text = str(dut.state.value)
    return int(text, 2) if set(text) <= {"0", "1"} else -1


# bench parts

class Comparator:
    """Latched comparator: decides on every rising CMP_CLK from the lines in force."""

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.offset_mv = 0.0
        self.step_mv = TRIM_STEP_MV
        self.signal_mv = 0.0

    async def run(self):
        while True:
            await RisingEdge(self.dut.CMP_CLK)
            values = read(self.dut)
            lines = (values["TRIM"], values["SEARCH"], values["TH_EN"])
            if None in lines:
                self.record.check(False, "comparator fired with TRIM, SEARCH or TH_EN unknown")
                continue
            high = logic_model.comparator_high(self.offset_mv, values["TRIM"], values["SEARCH"] == 1,
                                               values["TH_EN"] == 1, self.signal_mv, self.step_mv)
            await Timer(COMPARATOR_NS, unit="ns")
            self.dut.CMP.value = int(high)


def start(dut, record, level=0):
    dut.EN.value = 0
    dut.BIAS_OK.value = 0
    dut.LVL.value = level
    dut.RETRIM.value = 0
    dut.RETRIM_PERIOD.value = 0
    dut.CMP.value = 0
    cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start())
    comparator = Comparator(dut, record)
    cocotb.start_soon(comparator.run())
    return comparator


def between_edges(rng):
    """A delay from READ_NS after a falling edge that keeps 20 ns clear of both clock edges."""
    delay = rng.randrange(20, 740)
    return delay if delay < 380 else delay + 40


async def after_fall(dut):
    await FallingEdge(dut.CLK)
    await Timer(READ_NS, unit="ns")


async def power_down(dut, record, cycles=2):
    await after_fall(dut)
    dut.EN.value = 0
    dut.BIAS_OK.value = 0
    for cycle in range(cycles):
        await after_fall(dut)
        check_reset(dut, record, "EN low, cycle %d" % cycle)


async def run_to_done(dut, record, case, level, enable_ns, edges_expected=None):
    """Count falling CLK edges from a reset release to DONE and check the code and the count.

    Call it just after the release. Until DONE the threshold leg, ALARM and the attenuator must
    stay off. Returns the edge count, or None when DONE never came.
    """
    search_cycles = 0
    edges = 0
    expected = logic_model.calibration(case["offset_mv"], case["step_mv"])
    if edges_expected is None:
        edges_expected = expected.cycles

    while True:
        await after_fall(dut)
        edges += 1
        values = read(dut)
        if values["DONE"] == 1:
            break
        record.check(values["DONE"] == 0, "%s: DONE unknown" % case["name"])
        record.check(values["TH_EN"] == 0, "%s: TH_EN is %s before DONE" % (case["name"], values["TH_EN"]))
        record.check(values["ALARM"] == 0, "%s: ALARM is %s before DONE" % (case["name"], values["ALARM"]))
        word = attenuator_word(values)
        record.check(word == WORDS["off"], "%s: attenuator in state %s before DONE" % (case["name"], word_name(word)))
        search_cycles += values["SEARCH"] == 1
        if edges >= EDGE_LIMIT:
            record.check(False, "%s: no DONE %d edges after the release" % (case["name"], edges))
            return None

    record.check(values["TRIM"] == expected.code, "%s: TRIM %s, model %d (offset %.4f mV, step %.4f mV)"
                 % (case["name"], values["TRIM"], expected.code, case["offset_mv"], case["step_mv"]))
    record.check(edges == edges_expected, "%s: DONE %d edges after the release, model %d"
                 % (case["name"], edges, edges_expected))
    record.check(search_cycles == BITS, "%s: SEARCH high for %d cycles" % (case["name"], search_cycles))
    record.check(now_ns() - enable_ns <= DONE_LIMIT_NS, "%s: DONE %.0f ns after EN"
                 % (case["name"], now_ns() - enable_ns))
    record.check(values["SEARCH"] == 0 and values["TH_EN"] == 1, "%s: SEARCH %s and TH_EN %s at DONE"
                 % (case["name"], values["SEARCH"], values["TH_EN"]))
    word = attenuator_word(values)
    record.check(word == WORDS[str(level)], "%s: attenuator in state %s at DONE, LVL %d"
                 % (case["name"], word_name(word), level))
    return edges


async def start_up(dut, record, comparator, case, level, rng):
    """EN, then BIAS_OK some cycles later, each at a random phase away from the clock edges."""
    comparator.offset_mv = case["offset_mv"]
    comparator.step_mv = case["step_mv"]
    comparator.signal_mv = 0.0

    await after_fall(dut)
    await Timer(between_edges(rng), unit="ns")
    enable_ns = now_ns()
    dut.EN.value = 1
    for _ in range(rng.randrange(1, 8)):
        await after_fall(dut)
    await Timer(between_edges(rng), unit="ns")
    dut.BIAS_OK.value = 1
    return await run_to_done(dut, record, case, level, enable_ns)


def nominal(name, offset_mv):
    return {"name": name, "offset_mv": offset_mv, "step_mv": TRIM_STEP_MV}


def offset_cases(rng):
    """Half-step boundaries at the nominal step, offsets past both ends, then random ones."""
    cases = []
    step = TRIM_STEP_MV
    for code in (0, 1, 2, 31, 32, 63, 64, 65, 96, 126, 127, 128):
        boundary = (code - logic_model.RESET_CODE - 0.5) * step
        cases.append(nominal("boundary below code %d" % code, boundary))
        cases.append(nominal("just under the boundary below code %d" % code, boundary - 1e-3))
    for offset in (-48.5, -50.0, -60.0, -100.0, 47.75, 50.0, 60.0, 100.0):
        cases.append(nominal("beyond the range", offset))
    for index in range(OFFSETS):
        cases.append({"name": "random offset %d" % index, "offset_mv": rng.uniform(-OFFSET_SPAN_MV, OFFSET_SPAN_MV),
                      "step_mv": rng.uniform(*STEP_RANGE_MV)})
    return cases


# tests: the reset test must stay first, while the registers still hold their unknown power-up values

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_reset(dut):
    record = Record("reset")
    comparator = start(dut, record, level=5)
    dut.RETRIM.value = 1
    unknown = set()

    def look(where, in_reset):
        found = [(name, index) for name, text in output_bits(dut).items()
                 for index, bit in enumerate(text) if bit not in "01"]
        unknown.update(found)
        if found:
            dut._log.info("%s: unknown outputs %s", where, found)
        elif in_reset:
            check_reset(dut, record, where)

    async def half_cycles(count, where, in_reset):
        for cycle in range(count):
            await RisingEdge(dut.CLK)
            await Timer(READ_NS, unit="ns")
            look("%s, cycle %d high" % (where, cycle), in_reset)
            await after_fall(dut)
            look("%s, cycle %d low" % (where, cycle), in_reset)

    await half_cycles(4, "EN and BIAS_OK low", True)
    dut.EN.value = 1
    enable_ns = now_ns()
    await half_cycles(4, "BIAS_OK low", True)

    case = nominal("reset release", -7.3)
    comparator.offset_mv = case["offset_mv"]
    await Timer(300, unit="ns")
    dut.BIAS_OK.value = 1
    run = cocotb.start_soon(run_to_done(dut, record, case, 5, enable_ns))
    # on through the first re-trim, which the mode lines start
    for _ in range(logic_model.first_retrim_edge(0) + logic_model.BLIND_CYCLES + 4):
        await RisingEdge(dut.CLK)
        await Timer(READ_NS + 10, unit="ns")
        look("after BIAS_OK", False)
        await FallingEdge(dut.CLK)
        await Timer(READ_NS + 10, unit="ns")
        look("after BIAS_OK", False)
    record.check(run.done(), "the calibration after reset did not end")

    record.unknown_outputs = len(unknown)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS * 25, timeout_unit="ms")
async def test_random_offsets(dut):
    record = Record("random_offsets")
    comparator = start(dut, record)
    rng = random.Random(SEED)
    for case in offset_cases(rng):
        await power_down(dut, record)
        await start_up(dut, record, comparator, case, 0, rng)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_levels(dut):
    record = Record("levels")
    comparator = start(dut, record)
    rng = random.Random(SEED + 1)
    for level in range(logic_model.LEVELS):
        dut.LVL.value = level
        await power_down(dut, record)
        await start_up(dut, record, comparator, nominal("LVL %d" % level, rng.uniform(-20, 20)), level, rng)
        for cycle in range(3):
            await after_fall(dut)
            word = attenuator_word(read(dut))
            record.check(word == WORDS[str(level)], "LVL %d, monitor cycle %d: attenuator in state %s"
                         % (level, cycle, word_name(word)))
    await power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_level_capture(dut):
    record = Record("level_capture")
    comparator = start(dut, record, level=3)
    rng = random.Random(SEED + 2)
    await power_down(dut, record)
    await start_up(dut, record, comparator, nominal("level capture", 4.1), 3, rng)

    # Each step is (word sampled at the edge, word left on LVL just after it). A word that is
    # gone 5 ns after the edge it was sampled on is a glitch the capture must reject.
    scenarios = [
        ("one-sample glitch", 3, [(12, 3), (3, 3), (3, 3), (3, 3)], [12], [3]),
        ("mid-change word", 7, [(15, 8), (8, 8), (8, 8), (8, 8)], [15], [8]),
        ("word held for two samples", 2, [(5, 5), (5, 9), (9, 9), (9, 9), (9, 9)], [], [5, 9]),
        ("two glitches in a row", 0, [(6, 10), (10, 0), (0, 0), (0, 0), (0, 0)], [6, 10], [0]),
    ]
    steps = []
    for _ in range(80):
        word = rng.randrange(logic_model.LEVELS)
        steps.append((word, rng.randrange(logic_model.LEVELS) if rng.random() < 0.3 else word))
    scenarios.append(("random words near the edge", rng.randrange(logic_model.LEVELS), steps, [], []))

    for name, steady, steps, never, shown in scenarios:
        dut.LVL.value = steady
        for _ in range(3):
            await after_fall(dut)
        expected = logic_model.captured_levels([word for word, _ in steps], start=steady)
        seen = []
        for (word, left), level in zip(steps, expected):
            await Timer(PERIOD_NS - READ_NS - LVL_SETUP_NS, unit="ns")
            dut.LVL.value = word
            await FallingEdge(dut.CLK)
            await Timer(LVL_SETUP_NS, unit="ns")
            dut.LVL.value = left
            await Timer(READ_NS - LVL_SETUP_NS, unit="ns")
            word_now = attenuator_word(read(dut))
            seen.append(word_name(word_now))
            record.check(word_now == WORDS[str(level)], "%s: attenuator in state %s, model %d"
                         % (name, word_name(word_now), level))
        for level in never:
            record.check(str(level) not in seen, "%s: word %d reached REF/ATT" % (name, level))
        for level in shown:
            record.check(str(level) in seen, "%s: word %d never reached REF/ATT" % (name, level))
    record.save()


async def drop_and_restart(dut, record, comparator, line, rng):
    """Drop EN or BIAS_OK in every state, check the reset, then a whole new calibration."""
    expected_cycles = logic_model.calibration(0.0).cycles
    targets = [("WAIT", 4)] + [("SAR step %d" % step, 8 + step - 1) for step in range(1, BITS + 1)]
    targets.append(("MONITOR", expected_cycles + 2))

    for where, edges in targets:
        state = where.split()[0]
        case = nominal("%s dropped in %s" % (line, where), rng.uniform(-40, 40))
        comparator.offset_mv = case["offset_mv"]
        comparator.signal_mv = 0.0
        await power_down(dut, record)
        await Timer(rng.randrange(20, 380), unit="ns")
        dut.EN.value = 1
        dut.BIAS_OK.value = 1
        for edge in range(edges):
            await after_fall(dut)
            if state == "MONITOR" and edge == expected_cycles - 1:
                comparator.signal_mv = 40.0

        # the state must be the intended one before the drop
        await Timer(between_edges(rng), unit="ns")
        values = read(dut)
        search, done = {"WAIT": (0, 0), "SAR": (1, 0), "MONITOR": (0, 1)}[state]
        record.check(values["SEARCH"] == search and values["DONE"] == done, "%s: SEARCH %s and DONE %s before the drop"
                     % (case["name"], values["SEARCH"], values["DONE"]))
        if state == "MONITOR":
            record.check(values["ALARM"] == 1, "%s: ALARM low before the drop with a large sample" % case["name"])
        if not gate_level():
            record.check(state_of(dut) == STATE_CODES[state], "%s: state %s before the drop"
                         % (case["name"], state_of(dut)))

        getattr(dut, line).value = 0
        await Timer(1, unit="ns")
        check_reset(dut, record, case["name"])
        for cycle in range(3):
            await after_fall(dut)
            check_reset(dut, record, "%s, cycle %d" % (case["name"], cycle))

        # a new offset of the other sign, so leftovers of the first search show
        case = nominal("restart after %s dropped in %s" % (line, where), -case["offset_mv"] / 2)
        comparator.offset_mv = case["offset_mv"]
        comparator.signal_mv = 0.0
        await Timer(between_edges(rng), unit="ns")
        getattr(dut, line).value = 1
        await run_to_done(dut, record, case, 0, now_ns())


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_enable_drop(dut):
    record = Record("enable_drop")
    comparator = start(dut, record)
    await drop_and_restart(dut, record, comparator, "EN", random.Random(SEED + 3))
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_bias_drop(dut):
    record = Record("bias_drop")
    comparator = start(dut, record)
    await drop_and_restart(dut, record, comparator, "BIAS_OK", random.Random(SEED + 4))
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_unused_state(dut):
    record = Record("unused_state")
    comparator = start(dut, record, level=9)
    rng = random.Random(SEED + 5)
    after_wait = logic_model.WAIT_CYCLES + BITS

    for where, edges in (("WAIT", 5), ("SAR", 11), ("MONITOR", 17)):
        case = nominal("state 3 from %s" % where, rng.uniform(-40, 40))
        comparator.offset_mv = case["offset_mv"]
        await power_down(dut, record)
        dut.EN.value = 1
        dut.BIAS_OK.value = 1
        for edge in range(edges):
            await after_fall(dut)
            if where == "MONITOR" and edge == logic_model.calibration(0.0).cycles - 1:
                comparator.signal_mv = 40.0
        record.check(state_of(dut) == STATE_CODES[where], "%s: state %s before the deposit"
                     % (case["name"], state_of(dut)))
        if where == "MONITOR":
            record.check(read(dut)["ALARM"] == 1, "%s: ALARM low before the deposit with a large sample" % case["name"])
            comparator.signal_mv = 0.0

        await Timer(200, unit="ns")
        dut.state.value = UNUSED_STATE
        await Timer(1, unit="ns")
        record.check(state_of(dut) == UNUSED_STATE, "%s: the deposit did not take" % case["name"])
        values = read(dut)
        record.check(values["DONE"] == 0 and values["SEARCH"] == 0 and values["TH_EN"] == 0,
                     "%s: DONE %s, SEARCH %s, TH_EN %s in state 3"
                     % (case["name"], values["DONE"], values["SEARCH"], values["TH_EN"]))
        word = attenuator_word(values)
        record.check(word == WORDS["off"], "%s: attenuator in state %s in state 3" % (case["name"], word_name(word)))

        # one edge back to WAIT with the reset values, then a whole search
        await after_fall(dut)
        record.check(state_of(dut) == STATE_CODES["WAIT"], "%s: state %s after the edge"
                     % (case["name"], state_of(dut)))
        check_reset(dut, record, "%s, first edge" % case["name"])
        await run_to_done(dut, record, case, 9, now_ns(), edges_expected=after_wait)
    await power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_alarm(dut):
    record = Record("alarm")
    comparator = start(dut, record)
    rng = random.Random(SEED + 6)
    case = nominal("alarm", -30.2)
    await power_down(dut, record)

    # CMP held high through the wait, and high at the first decisions of the search
    dut.CMP.value = 1
    await start_up(dut, record, comparator, case, 0, rng)
    trip_mv = logic_model.THRESHOLD_MV + difference_mv(case["offset_mv"], int(dut.TRIM.value), TRIM_STEP_MV)

    alarm = int(str(dut.ALARM.value) == "1")
    changes = 0
    for cycle in range(60):
        comparator.signal_mv = trip_mv + rng.uniform(-2.0, 2.0)
        await RisingEdge(dut.CLK)
        await Timer(READ_NS, unit="ns")
        values = read(dut)
        cmp = str(dut.CMP.value)
        expected = logic_model.comparator_high(case["offset_mv"], values["TRIM"], False, True,
                                               comparator.signal_mv, TRIM_STEP_MV)
        record.check(cmp == str(int(expected)), "cycle %d: CMP %s, comparator model %d" % (cycle, cmp, expected))
        record.check(values["ALARM"] == alarm, "cycle %d: ALARM moved to %s between falling edges"
                     % (cycle, values["ALARM"]))
        record.check(values["TH_EN"] == 1 and values["SEARCH"] == 0 and values["DONE"] == 1,
                     "cycle %d: TH_EN %s, SEARCH %s, DONE %s while monitoring"
                     % (cycle, values["TH_EN"], values["SEARCH"], values["DONE"]))
        await after_fall(dut)
        values = read(dut)
        record.check(str(values["ALARM"]) == cmp, "cycle %d: ALARM %s after the edge, CMP was %s"
                     % (cycle, values["ALARM"], cmp))
        changes += values["ALARM"] != alarm
        alarm = values["ALARM"]
    record.check(changes >= 10, "ALARM changed only %d times in 60 cycles" % changes)

    # ALARM must not follow CMP outside monitoring
    await power_down(dut, record)
    dut.CMP.value = 1
    for cycle in range(3):
        await after_fall(dut)
        record.check(read(dut)["ALARM"] == 0, "EN low, cycle %d: ALARM high with CMP high" % cycle)
    record.save()


# re-trim, each edge checked against the cycle model

class Lockstep:
    """Steps diecal_ctrl and logic_model.Sequencer edge by edge and compares their outputs.

    It also notes the edges on which DONE falls and rises, and checks that ALARM holds and
    that the search runs its seven decisions while the channel is blind.
    """

    def __init__(self, dut, record, comparator, name):
        self.dut = dut
        self.record = record
        self.comparator = comparator
        self.name = name
        self.model = logic_model.Sequencer()
        self.edges = 0
        self.falls = []
        self.rises = []
        self.codes = []
        self.done = 0
        self.blind_alarm = None
        self.search_cycles = 0

    def lines(self):
        text = {name: str(getattr(self.dut, name).value) for name in ("EN", "BIAS_OK", "RETRIM", "RETRIM_PERIOD",
                                                                       "LVL", "CMP")}
        if any(set(value) - {"0", "1"} for value in text.values()):
            self.record.check(False, "%s: an input is unknown at an edge: %s" % (self.name, text))
            return None
        values = {name: int(value, 2) for name, value in text.items()}
        return (values["EN"] == 1 and values["BIAS_OK"] == 1, values["RETRIM"] == 1, values["RETRIM_PERIOD"],
                values["LVL"], values["CMP"] == 1)

    async def edge(self):
        await FallingEdge(self.dut.CLK)
        lines = self.lines()
        await Timer(READ_NS, unit="ns")
        self.edges += 1
        values = read(self.dut)
        if lines is None:
            return values
        expected = self.model.edge(*lines)
        if not lines[0]:
            self.blind_alarm = None
        word = attenuator_word(values)
        wanted = WORDS["off"] if expected.level is None else WORDS[str(expected.level)]
        found = {"TRIM": values["TRIM"], "SEARCH": values["SEARCH"], "TH_EN": values["TH_EN"],
                 "DONE": values["DONE"], "ALARM": values["ALARM"], "attenuator": word_name(word)}
        model = {"TRIM": expected.code, "SEARCH": int(expected.search), "TH_EN": int(expected.threshold),
                 "DONE": int(expected.done), "ALARM": int(expected.alarm), "attenuator": word_name(wanted)}
        differ = ["%s %s, model %s" % (name, found[name], model[name]) for name in found if found[name] != model[name]]
        self.record.check(not differ, "%s, edge %d: %s" % (self.name, self.edges, "; ".join(differ)))

        if self.done == 1 and values["DONE"] == 0:
            self.falls.append(self.edges)
            self.blind_alarm = values["ALARM"]
            self.search_cycles = 0
        elif self.done == 0 and values["DONE"] == 1:
            self.rises.append(self.edges)
            self.codes.append(values["TRIM"])
            if self.blind_alarm is not None:
                self.record.check(self.search_cycles == BITS, "%s: SEARCH high for %d cycles of a re-trim"
                                  % (self.name, self.search_cycles))
            self.blind_alarm = None
        if values["DONE"] == 0 and self.blind_alarm is not None:
            self.search_cycles += values["SEARCH"] == 1
            self.record.check(values["ALARM"] == self.blind_alarm, "%s, edge %d: ALARM moved to %s while blind"
                              % (self.name, self.edges, values["ALARM"]))
        self.done = values["DONE"] if values["DONE"] is not None else 0
        return values

    async def run(self, edges):
        for _ in range(edges):
            await self.edge()

    async def release(self, rng):
        """EN and BIAS_OK up between two edges; returns the edge count at the release."""
        await Timer(between_edges(rng), unit="ns")
        self.dut.EN.value = 1
        self.dut.BIAS_OK.value = 1
        return self.edges


async def lockstep_start(dut, record, comparator, name, offset_mv, period, rng, retrim=1):
    """Power down, set the mode lines, release and follow the logic to the first re-trim's due edge."""
    await power_down(dut, record)
    comparator.offset_mv = offset_mv
    comparator.step_mv = TRIM_STEP_MV
    comparator.signal_mv = 0.0
    dut.RETRIM.value = retrim
    dut.RETRIM_PERIOD.value = period
    follow = Lockstep(dut, record, comparator, name)
    released = await follow.release(rng)
    return follow, released


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_retrim_periods(dut):
    record = Record("retrim_periods")
    comparator = start(dut, record)
    rng = random.Random(SEED + 7)
    for select, period in enumerate(logic_model.RETRIM_PERIODS):
        name = "period %d" % period
        offset = rng.uniform(-30, 30)
        follow, released = await lockstep_start(dut, record, comparator, name, offset, select, rng)
        await follow.run(logic_model.first_retrim_edge(select) + period + logic_model.BLIND_CYCLES + 2)

        falls = [edge - released for edge in follow.falls]
        blind = [rise - fall for fall, rise in zip(follow.falls, follow.rises[1:])]
        record.check(falls[:1] == [logic_model.first_retrim_edge(select)], "%s: first re-trim on edges %s after "
                     "the release, model %d" % (name, falls, logic_model.first_retrim_edge(select)))
        record.check(len(falls) == 2 and falls[1] - falls[0] == period, "%s: re-trims on edges %s after the release"
                     % (name, falls))
        record.check(blind == [logic_model.BLIND_CYCLES] * 2, "%s: blind for %s cycles, model %d"
                     % (name, blind, logic_model.BLIND_CYCLES))
        code = logic_model.calibration(offset).code
        record.check(follow.codes == [code] * 3, "%s: codes %s after the searches, model %d" % (name, follow.codes, code))
        if period == logic_model.RETRIM_PERIODS[-1]:
            record.check(bool(blind) and max(blind) <= 0.01 * period, "%s: blind for %s cycles, over 1 %% of the period"
                         % (name, blind))
    await power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_retrim_during_alarm(dut):
    record = Record("retrim_during_alarm")
    comparator = start(dut, record)
    rng = random.Random(SEED + 8)
    offset = -6.1
    due = logic_model.first_retrim_edge(0)
    trip_mv = logic_model.THRESHOLD_MV + difference_mv(offset, logic_model.calibration(offset).code, TRIM_STEP_MV)

    for held in (1, 2, 7, 30):
        name = "ALARM falling %d edges after the due edge" % held
        follow, released = await lockstep_start(dut, record, comparator, name, offset, 0, rng)
        await follow.run(due - 4)
        # a sample over the trip, read high from three edges before the due edge
        comparator.signal_mv = trip_mv + 3.0
        await follow.run(3 + held)
        record.check(follow.falls == [] and read(dut)["ALARM"] == 1, "%s: re-trims on edges %s with ALARM %s"
                     % (name, follow.falls, read(dut)["ALARM"]))
        comparator.signal_mv = trip_mv - 3.0
        await follow.run(logic_model.BLIND_CYCLES + 4)
        # the decision under the trip is read on the next edge, which starts the re-trim
        expected = due + held
        record.check([edge - released for edge in follow.falls] == [expected], "%s: re-trim on edges %s after "
                     "the release, expected %d" % (name, [edge - released for edge in follow.falls], expected))
        record.check(follow.blind_alarm is None and read(dut)["ALARM"] == 0, "%s: ALARM %s after the re-trim"
                     % (name, read(dut)["ALARM"]))

    # a sample that comes after the last decision before the due edge does not hold the re-trim back
    name = "sample after the last decision"
    follow, released = await lockstep_start(dut, record, comparator, name, offset, 0, rng)
    await follow.run(due - 1)
    await RisingEdge(dut.CLK)
    await Timer(READ_NS, unit="ns")
    comparator.signal_mv = trip_mv + 3.0
    await follow.run(1)
    comparator.signal_mv = 0.0
    record.check([edge - released for edge in follow.falls] == [due], "%s: re-trim on edges %s after the release"
                 % (name, [edge - released for edge in follow.falls]))
    await follow.run(logic_model.BLIND_CYCLES + 2)
    await power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_retrim_line_changes(dut):
    record = Record("retrim_line_changes")
    comparator = start(dut, record)
    rng = random.Random(SEED + 9)
    due = logic_model.first_retrim_edge(0)

    # EN or BIAS_OK dropped at each edge of a re-trim, then a new calibration
    for line in ("EN", "BIAS_OK"):
        for into in range(logic_model.BLIND_CYCLES):
            name = "%s dropped %d edges into a re-trim" % (line, into)
            follow, released = await lockstep_start(dut, record, comparator, name, rng.uniform(-30, 30), 0, rng)
            await follow.run(due + into)
            await Timer(between_edges(rng), unit="ns")
            getattr(dut, line).value = 0
            await Timer(1, unit="ns")
            check_reset(dut, record, name)
            await follow.run(2)
            comparator.offset_mv = rng.uniform(-30, 30)
            await Timer(between_edges(rng), unit="ns")
            getattr(dut, line).value = 1
            await follow.run(logic_model.calibration(0.0).cycles + 1)
            record.check(follow.codes[-1:] == [logic_model.calibration(comparator.offset_mv).code],
                         "%s: codes %s after the restart" % (name, follow.codes))

    # RETRIM low during a re-trim: it ends, and no other comes
    for into in (0, 1, 4, 8):
        name = "RETRIM low %d edges into a re-trim" % into
        follow, released = await lockstep_start(dut, record, comparator, name, rng.uniform(-30, 30), 0, rng)
        await follow.run(due + into)
        await Timer(between_edges(rng), unit="ns")
        dut.RETRIM.value = 0
        await follow.run(3 * logic_model.RETRIM_PERIODS[0])
        record.check(len(follow.falls) == 1 and len(follow.rises) == 2, "%s: DONE fell on edges %s and rose on %s"
                     % (name, follow.falls, follow.rises))

    # LVL changed during a re-trim: monitoring comes back in the new state
    for into, level in ((0, 9), (3, 15), (8, 4)):
        name = "LVL to %d %d edges into a re-trim" % (level, into)
        follow, released = await lockstep_start(dut, record, comparator, name, rng.uniform(-30, 30), 0, rng)
        dut.LVL.value = 2
        await follow.run(due + into)
        await Timer(between_edges(rng), unit="ns")
        dut.LVL.value = level
        await follow.run(logic_model.BLIND_CYCLES + 3)
        record.check(attenuator_word(read(dut)) == WORDS[str(level)], "%s: attenuator in state %s after the re-trim"
                     % (name, word_name(attenuator_word(read(dut)))))
        dut.LVL.value = 0

    # RETRIM low throughout: the whole longest period and more passes without a re-trim
    name = "RETRIM low"
    follow, released = await lockstep_start(dut, record, comparator, name, 3.3, 3, rng, retrim=0)
    await follow.run(logic_model.first_retrim_edge(3) + 20)
    record.check(follow.falls == [], "%s: DONE fell on edges %s" % (name, follow.falls))
    await power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_retrim_follows_offset(dut):
    record = Record("retrim_follows_offset")
    comparator = start(dut, record)
    rng = random.Random(SEED + 10)
    offset = -4.0
    follow, released = await lockstep_start(dut, record, comparator, "offset drift", offset, 0, rng)
    await follow.run(logic_model.calibration(offset).cycles + 2)
    expected = [logic_model.calibration(offset).code]

    # the offset moves while monitoring, by up to a few steps, and each re-trim must find it
    period = logic_model.RETRIM_PERIODS[0]
    for change in (1.6, 3.1, -0.8, -7.4, 0.4, 12.0, -15.0, 2.2):
        offset += change
        comparator.offset_mv = offset
        comparator.step_mv = rng.uniform(*STEP_RANGE_MV)
        expected.append(logic_model.calibration(offset, comparator.step_mv).code)
        await follow.run(period)
    await follow.run(logic_model.BLIND_CYCLES + 2)
    record.check(follow.codes == expected, "codes %s, model %s" % (follow.codes, expected))
    record.check(len(set(expected)) > 4, "the offsets moved the code only to %s" % sorted(set(expected)))
    await power_down(dut, record)
    record.save()


# two channels on one sequencer

DUAL_OUTPUTS = [("TRIM", 7), ("ALARM", 1), ("SER", 1), ("REF", 4), ("ATT", 4), ("OFF", 1)]
SLOW_COMPARATOR_NS = 460


def channel_values(dut, channel):
    """One channel's slice of every per-channel output, with the shared outputs, as in read()."""
    values = {}
    for name in ("SEARCH", "TH_EN", "DONE", "CMP_CLK", "BIAS_EN"):
        text = str(getattr(dut, name).value)
        values[name] = int(text, 2) if set(text) <= {"0", "1"} else None
    for name, width in DUAL_OUTPUTS:
        text = str(getattr(dut, name).value)
        part = text[len(text) - width * (channel + 1):len(text) - width * channel]
        values[name] = int(part, 2) if set(part) <= {"0", "1"} else None
    return values


def count_unknown_dual(dut):
    """Output bits that are not 0 or 1; cocotb prints them as X, Z, U and the like."""
    return sum(bit not in "01" for name, _ in OUTPUTS for bit in str(getattr(dut, name).value))


class DualComparator:
    """Both channels' latched comparators, each with its own offset, sample and decision time."""

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.offset_mv = [0.0, 0.0]
        self.step_mv = [TRIM_STEP_MV, TRIM_STEP_MV]
        self.signal_mv = [0.0, 0.0]
        self.decide_ns = [COMPARATOR_NS, COMPARATOR_NS]
        self.bits = [0, 0]

    async def decide(self, channel, high):
        await Timer(self.decide_ns[channel], unit="ns")
        self.bits[channel] = int(high)
        self.dut.CMP.value = self.bits[1] << 1 | self.bits[0]

    async def run(self):
        while True:
            await RisingEdge(self.dut.CMP_CLK)
            for channel in range(2):
                values = channel_values(self.dut, channel)
                if None in (values["TRIM"], values["SEARCH"], values["TH_EN"]):
                    self.record.check(False, "channel %d: comparator fired with TRIM, SEARCH or TH_EN unknown"
                                      % channel)
                    continue
                high = logic_model.comparator_high(self.offset_mv[channel], values["TRIM"], values["SEARCH"] == 1,
                                                   values["TH_EN"] == 1, self.signal_mv[channel],
                                                   self.step_mv[channel])
                cocotb.start_soon(self.decide(channel, high))


def dual_start(dut, record):
    dut.EN.value = 0
    dut.BIAS_OK.value = 0
    dut.LVL.value = 0
    dut.RETRIM.value = 0
    dut.RETRIM_PERIOD.value = 0
    dut.CMP.value = 0
    cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start())
    comparator = DualComparator(dut, record)
    cocotb.start_soon(comparator.run())
    return comparator


async def dual_power_down(dut, record):
    await after_fall(dut)
    dut.EN.value = 0
    dut.BIAS_OK.value = 0
    for cycle in range(2):
        await after_fall(dut)
        record.unknown_outputs += count_unknown_dual(dut)
        for channel in range(2):
            values = channel_values(dut, channel)
            record.check(values["TRIM"] == logic_model.RESET_CODE and values["DONE"] == 0 and values["ALARM"] == 0
                         and attenuator_word(values) == WORDS["off"],
                         "EN low, cycle %d, channel %d: TRIM %s, DONE %s, ALARM %s, attenuator %s"
                         % (cycle, channel, values["TRIM"], values["DONE"], values["ALARM"],
                            word_name(attenuator_word(values))))


async def dual_calibrate(dut, record, comparator, name, levels, rng):
    """Release both channels together and check each channel's code and the shared DONE."""
    await Timer(between_edges(rng), unit="ns")
    dut.LVL.value = levels[1] << 4 | levels[0]
    dut.EN.value = 1
    dut.BIAS_OK.value = 1
    expected = [logic_model.calibration(comparator.offset_mv[channel], comparator.step_mv[channel])
                for channel in range(2)]
    edges = 0
    search_cycles = 0
    while True:
        await after_fall(dut)
        edges += 1
        record.unknown_outputs += count_unknown_dual(dut)
        values = [channel_values(dut, channel) for channel in range(2)]
        if values[0]["DONE"] == 1:
            break
        search_cycles += values[0]["SEARCH"] == 1
        for channel in range(2):
            record.check(values[channel]["ALARM"] == 0 and attenuator_word(values[channel]) == WORDS["off"],
                         "%s, channel %d: ALARM %s, attenuator %s before DONE"
                         % (name, channel, values[channel]["ALARM"], word_name(attenuator_word(values[channel]))))
        if edges >= EDGE_LIMIT:
            record.check(False, "%s: no DONE %d edges after the release" % (name, edges))
            return None
    record.check(edges == expected[0].cycles, "%s: DONE %d edges after the release, model %d"
                 % (name, edges, expected[0].cycles))
    record.check(search_cycles == BITS, "%s: SEARCH high for %d cycles" % (name, search_cycles))
    for channel in range(2):
        record.check(values[channel]["TRIM"] == expected[channel].code,
                     "%s, channel %d: TRIM %s, model %d (offset %.4f mV, step %.4f mV)"
                     % (name, channel, values[channel]["TRIM"], expected[channel].code,
                        comparator.offset_mv[channel], comparator.step_mv[channel]))
        record.check(attenuator_word(values[channel]) == WORDS[str(levels[channel])],
                     "%s, channel %d: attenuator in state %s at DONE, LVL %d"
                     % (name, channel, word_name(attenuator_word(values[channel])), levels[channel]))
    return edges


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_dual_offsets(dut):
    record = Record("dual_offsets")
    comparator = dual_start(dut, record)
    rng = random.Random(SEED + 11)
    pairs = [(-30.2, 12.7), (41.0, -3.3), (-0.4, 44.0), (47.75, -48.5), (5.1, -5.1)]
    for index in range(40):
        size = rng.uniform(0.5, OFFSET_SPAN_MV)
        pairs.append((size, -rng.uniform(0.5, OFFSET_SPAN_MV)) if index % 2 else (-size, rng.uniform(0.5, size)))
    for index, pair in enumerate(pairs):
        await dual_power_down(dut, record)
        comparator.offset_mv = list(pair)
        comparator.step_mv = [rng.uniform(*STEP_RANGE_MV) for _ in range(2)]
        await dual_calibrate(dut, record, comparator, "pair %d (%.2f, %.2f mV)" % (index, *pair), (0, 0), rng)
    await dual_power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_dual_slow_comparator(dut):
    record = Record("dual_slow_comparator")
    comparator = dual_start(dut, record)
    rng = random.Random(SEED + 12)
    # one comparator decides 40 ns before the edge that reads it, the other at once
    for slow in (0, 1, 0, 1):
        await dual_power_down(dut, record)
        comparator.decide_ns = [COMPARATOR_NS, COMPARATOR_NS]
        comparator.decide_ns[slow] = SLOW_COMPARATOR_NS
        comparator.offset_mv = [rng.uniform(-40, -5), rng.uniform(5, 40)]
        await dual_calibrate(dut, record, comparator, "channel %d slow" % slow, (3, 12), rng)
    comparator.decide_ns = [COMPARATOR_NS, COMPARATOR_NS]
    await dual_power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_dual_levels(dut):
    record = Record("dual_levels")
    comparator = dual_start(dut, record)
    rng = random.Random(SEED + 13)
    comparator.offset_mv = [-12.0, 21.0]
    await dual_calibrate(dut, record, comparator, "levels", (0, 15), rng)
    for levels in [(level, 15 - level) for level in range(16)] + [(5, 5), (0, 9), (9, 0)]:
        await Timer(between_edges(rng), unit="ns")
        dut.LVL.value = levels[1] << 4 | levels[0]
        # two equal samples, then the capture
        for _ in range(3):
            await after_fall(dut)
        record.unknown_outputs += count_unknown_dual(dut)
        for channel in range(2):
            word = attenuator_word(channel_values(dut, channel))
            record.check(word == WORDS[str(levels[channel])], "LVL %s, channel %d: attenuator in state %s"
                         % (levels, channel, word_name(word)))
    await dual_power_down(dut, record)
    record.save()


@cocotb.test(timeout_time=TIMEOUT_MS * 2, timeout_unit="ms")
async def test_dual_retrim_during_alarm(dut):
    record = Record("dual_retrim_during_alarm")
    comparator = dual_start(dut, record)
    rng = random.Random(SEED + 14)
    offsets = [-6.1, 9.4]
    due = logic_model.first_retrim_edge(0)
    trips = [logic_model.THRESHOLD_MV + difference_mv(offset, logic_model.calibration(offset).code, TRIM_STEP_MV)
             for offset in offsets]

    for alarmed, held in ((0, 1), (1, 1), (0, 7), (1, 7), (1, 30)):
        name = "ALARM of channel %d falling %d edges after the due edge" % (alarmed, held)
        await dual_power_down(dut, record)
        comparator.offset_mv = list(offsets)
        comparator.signal_mv = [0.0, 0.0]
        dut.RETRIM.value = 1
        dut.RETRIM_PERIOD.value = 0
        await Timer(between_edges(rng), unit="ns")
        dut.EN.value = 1
        dut.BIAS_OK.value = 1
        falls = []
        edges = 0

        async def follow(count):
            nonlocal edges
            for _ in range(count):
                await after_fall(dut)
                edges += 1
                record.unknown_outputs += count_unknown_dual(dut)
                if str(dut.DONE.value) == "0" and edges > logic_model.calibration(0.0).cycles and not falls:
                    falls.append(edges)

        await follow(due - 4)
        # a sample over one channel's trip, read high from three edges before the due edge
        comparator.signal_mv[alarmed] = trips[alarmed] + 3.0
        await follow(3 + held)
        quiet = channel_values(dut, 1 - alarmed)
        record.check(falls == [] and channel_values(dut, alarmed)["ALARM"] == 1 and quiet["ALARM"] == 0,
                     "%s: re-trim on edges %s, ALARM %s and %s" % (name, falls, channel_values(dut, alarmed)["ALARM"],
                                                                    quiet["ALARM"]))
        comparator.signal_mv[alarmed] = 0.0
        await follow(logic_model.BLIND_CYCLES + 4)
        record.check(falls == [due + held], "%s: re-trim on edges %s after the release, expected %d"
                     % (name, falls, due + held))
        for channel in range(2):
            values = channel_values(dut, channel)
            record.check(values["DONE"] == 1 and values["ALARM"] == 0
                         and values["TRIM"] == logic_model.calibration(offsets[channel]).code,
                         "%s, channel %d: DONE %s, ALARM %s, TRIM %s after the re-trim"
                         % (name, channel, values["DONE"], values["ALARM"], values["TRIM"]))
        dut.RETRIM.value = 0
    await dual_power_down(dut, record)
    record.save()
