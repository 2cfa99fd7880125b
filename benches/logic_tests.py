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
    for _ in range(logic_model.calibration(case["offset_mv"]).cycles + 4):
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
