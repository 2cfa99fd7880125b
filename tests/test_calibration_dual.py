"""The dual calibration bench: its logic's vectors and ports, its check deck and its readings."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import calibration, logic_power
from diecal import ngspice

ROOT = Path(__file__).resolve().parent.parent
SHIM = ROOT / "benches" / "diecal_ctrl_dual_cosim.v"
DUAL_SPICE = ROOT / "build" / "rtl" / "diecal_ctrl_dual.spice"
DUAL_CIRCUIT = ROOT / "circuits" / "diecal_dual.sp"
VDD = 1.2


def shim_bits(vector):
    """Each port line on one vector of the shim, most significant bit first, as the deck must list them."""
    text = SHIM.read_text()
    width = int(re.search(r"(?:input|output)\s+\[(\d+):0\]\s+%s;" % vector, text).group(1)) + 1
    bits = [None] * width
    for port, high, low in re.findall(r"\.(\w+)\s*\(%s(?:\[(\d+)(?::(\d+))?\])?\)" % vector, text):
        if high == "":
            high, low = str(width - 1), "0"
        high = int(high)
        low = high if low == "" else int(low)
        for index in range(low, high + 1):
            bits[index] = port if high == low else "%s%d" % (port, index - low)
    return bits[::-1]


def test_shim_vectors_follow_the_shim_bit_for_bit():
    block = calibration.dual_logic()
    assert block.inputs == shim_bits("inputs")
    # d_cosim lists the output ports' bits one port after the other
    assert block.outputs == shim_bits("trim") + shim_bits("lines")
    assert block.inputs[-2:] == ["CMP1", "CMP0"] and block.outputs[:2] == ["TRIM13", "TRIM12"]


def test_ports_follow_the_dual_netlist():
    assert DUAL_SPICE.is_file(), "build the logic first with make rtl"
    line = re.search(r"^\.subckt diecal_ctrl_dual (.*)$", DUAL_SPICE.read_text(), re.M).group(1)
    assert calibration.dual_logic().ports.split() == line.split()


def test_testbench_wires_every_port_of_diecal_dual():
    ports = re.search(r"^\.subckt diecal_dual (.*?)\n(?!\+)", DUAL_CIRCUIT.read_text(), re.M | re.S).group(1)
    ports = ports.replace("\n+", " ").split()
    text = calibration.dual_testbench()
    instance = re.search(r"^Xdual (.*?)\n\+ diecal_dual", text, re.M).group(1).split()
    assert len(instance) == len(ports) == 21
    assert [instance[ports.index(name)] for name in ("LVL24_0", "LVL60_3", "ALARM60", "VSS")] == [
        "lvl24_0", "lvl60_3", "alarm60", "0"]
    for node in instance[8:16]:
        assert re.search(r"^Rlvl\S+ lvl_source %s 50$" % node, text, re.M)


@pytest.mark.parametrize("name, channel, line", [("SER", 0, "SER0"), ("OFF", 1, "OFF1"), ("REF2", 0, "REF2"),
                                                  ("REF2", 1, "REF6"), ("ATT3", 1, "ATT7"), ("ALARM", 1, "ALARM1"),
                                                  ("TRIM6", 1, "TRIM13")])
def test_channel_lines_take_their_slice(name, channel, line):
    assert calibration.channel_line(name, channel) == line


def test_channel_line_of_a_shared_or_unknown_name_fails():
    with pytest.raises(KeyError):
        calibration.channel_line("SEARCH", 1)


def test_check_deck_holds_both_channels_off_and_sets_each_trim_word():
    text = calibration.dual_check_control(VDD)
    # the off state: OFF high and SER low on both channels
    for channel in (0, 1):
        assert "vhold_off%d[pwl] = [ 0 1.2000 1 1.2000 ]" % channel in text
        assert "vhold_ser%d[pwl] = [ 0 0.0000 1 0.0000 ]" % channel in text
    assert text.count("vhold_trim") == 14
    assert text.index("check_codes24[probe]") < text.index("vhold_trim6[") < text.index("check_codes60[probe]")
    assert text.index("check_codes60[probe]") < text.index("vhold_trim7[")
    assert text.count("tran 100p") == 1 and "vhold_cmp_clk" in text and "while probe < 3" in text
    assert 'echo "check60_$&probe code' in text and "v(xdual.cmp60)" in text


def check_lines(band, decisions, decided=True):
    lines = []
    for index, (code, q) in enumerate(decisions):
        xa, xb = (1.2, 0.003) if q == 0 else (0.003, 1.2)
        if not decided:
            xa = xb = 1.2
        lines.append("check%s_%d code %d q %g xa %g xb %g vdiff %g" % (band, index, code, 1.2 * q, xa, xb, 1e-4))
    return lines


def test_each_channel_reads_its_own_lines_in_either_order():
    first = check_lines("24", [(64, 1), (40, 0), (42, 1)])
    second = check_lines("60", [(64, 0), (90, 0), (92, 1)])
    for text in ("\n".join(first + second), "\n".join(second + first)):
        found = {band: calibration.checks(text, VDD, "check%s_" % band, 3) for band in ("24", "60")}
        assert [probe["code"] for probe in found["24"]] == [64, 40, 42]
        assert [probe["decision"] for probe in found["60"]] == [0, 0, 1]


def test_a_channel_with_a_missing_or_undecided_line_fails():
    first = check_lines("24", [(64, 1), (40, 0), (42, 1)])
    with pytest.raises(ngspice.SimulationError):
        calibration.checks("\n".join(first + check_lines("60", [(64, 0), (90, 0)])), VDD, "check60_", 3)
    undecided = check_lines("60", [(64, 0), (90, 0), (92, 1)], decided=False)
    with pytest.raises(ngspice.SimulationError):
        calibration.checks("\n".join(first + undecided), VDD, "check60_", 3)


def probe(code, decision):
    return {"code": code, "decision": decision}


def test_code_fault_needs_the_turnover_between_the_neighbours():
    assert calibration.code_fault(41, probe(40, 0), probe(42, 1)) == 0
    # turnover below final - 1 or above final + 1, or the search at the end of the range
    assert calibration.code_fault(41, probe(40, 1), probe(42, 1)) == 1
    assert calibration.code_fault(41, probe(40, 0), probe(42, 0)) == 1
    assert calibration.code_fault(41, probe(40, 1), probe(42, 0)) == 1
    assert calibration.code_fault(127, probe(126, 0), probe(127, 1)) == 1
    assert calibration.code_fault(0, probe(0, 0), probe(1, 1)) == 1


def test_code_fault_checked_at_other_codes_fails():
    with pytest.raises(ngspice.SimulationError):
        calibration.code_fault(41, probe(39, 0), probe(42, 1))


def logic_wave(powers, vdd=1.0, done_at=0.0):
    """The logic's supply as wrdata gives it, one current level per microsecond from 1 us."""
    time = np.arange(0.0, (len(powers) + 2) * 1e-6, 1e-9)
    supply = np.full(time.shape, -1e-6)
    for cycle, power in enumerate(powers):
        supply[(time >= (cycle + 1) * 1e-6) & (time < (cycle + 2) * 1e-6)] = -power / vdd
    return {"time": time, "supply": supply, "done": np.where(time >= done_at, vdd, 0.0)}


def test_cycle_powers_read_each_cycle():
    wave = logic_wave([2e-6, 1e-6, 3e-6])
    found = logic_power.cycle_powers(wave, 1.0, (1000.0, 4000.0))
    assert found == pytest.approx([2e-6, 1e-6, 3e-6], rel=2e-3)


def test_cycle_powers_need_whole_cycles_while_monitoring():
    wave = logic_wave([2e-6, 1e-6, 3e-6])
    with pytest.raises(ngspice.SimulationError):
        logic_power.cycle_powers(wave, 1.0, (1000.0, 2500.0))
    with pytest.raises(ngspice.SimulationError):
        logic_power.cycle_powers(logic_wave([2e-6, 1e-6], done_at=2.5e-6), 1.0, (1000.0, 3000.0))


def test_dual_held_deck_wires_every_port_and_starts_at_done(tmp_path):
    assert DUAL_SPICE.is_file(), "build the logic first with make rtl"
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    settings = {"dir": str(tmp_path), "header": str(header), "netlist": str(header), "vdd": VDD}
    text, window, trims = logic_power.held_deck(settings, "power.data", dual=True)
    ports = re.search(r"^\.subckt diecal_ctrl_dual (.*)$", DUAL_SPICE.read_text(), re.M).group(1).split()
    instance = re.search(r"^Xctrl (.*) diecal_ctrl_dual$", text, re.M).group(1).split()
    assert [node.lower() for node in ports[:-1]] + ["0"] == instance
    assert window == (1500.0, 2500.0)
    # CMP low through the search keeps every trial bit, and DONE's register is set
    assert trims == {"trim%d" % bit: 1 for bit in range(14)}
    assert text.count(".ic v(") == DUAL_SPICE.read_text().count("sg13g2_dfrbpq_1")
    # DONE shares its register with TH_EN, the first port on that net
    assert ".ic v(th_en)=1.2000" in text


def test_shim_ports_fit_the_icarus_shims_word():
    # d_cosim's Icarus shim holds each port in one 32-bit word; a wider port hung the run
    widths = [int(high) + 1 for high in re.findall(r"(?:input|output)\s+\[(\d+):0\]", SHIM.read_text())]
    assert widths == [16, 14, 27]


def cosim_deck(image):
    """The dual image alone, CMP1 high and CMP0 low from the start, each TRIM line read at the end."""
    block = calibration.dual_logic()
    level = {"CLK": "clk", "EN": "high", "BIAS_OK": "high", "CMP1": "high"}
    sources = [level.get(name, "0") for name in block.inputs]
    digital_in = ["d_" + name.lower() for name in block.inputs]
    digital_out = ["d_" + name.lower() for name in block.outputs]
    trims = ["TRIM%d" % bit for bit in range(14)]
    lines = ["dual logic image through d_cosim",
             ".model to_logic adc_bridge(in_low=0.6 in_high=0.6)",
             ".model from_logic dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)",
             '.model ctrl_logic d_cosim simulation="ivlng" sim_args=["%s"]' % image,
             "Vclk clk 0 pulse(0 1.2 0.5u 2n 2n 498n 1u)",
             "Vhigh high 0 pwl(0 0 1.2u 0 1.21u 1.2)",
             "Ain [%s] [%s] to_logic" % (" ".join(sources), " ".join(digital_in)),
             "Alogic [%s] [%s] ctrl_logic" % (" ".join(digital_in), " ".join(digital_out)),
             "Aout [%s] [%s] from_logic" % (" ".join("d_" + name.lower() for name in trims + ["DONE"]),
                                             " ".join(name.lower() for name in trims + ["DONE"]))]
    lines += ["R%s %s 0 1k" % (name.lower(), name.lower()) for name in trims + ["DONE"]]
    lines += [".control", "tran 10n 20u"]
    for name in trims + ["DONE"]:
        lines += ["let level = v(%s)[length(v(%s)) - 1]" % (name.lower(), name.lower()),
                  'echo "%s_end = $&level"' % name.lower()]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_dual_image_runs_each_channel_on_its_own_comparator(tmp_path):
    image = ROOT / "build" / "rtl" / "diecal_ctrl_dual_cosim.vvp"
    assert image.is_file(), "build the logic first with make rtl"
    output = ngspice.run(cosim_deck(ngspice.logic_image(image, tmp_path)), tmp_path, "probe", timeout_s=60)
    found = ngspice.figures(output)
    assert found["done_end"] == pytest.approx(1.2, abs=0.01)
    # CMP high clears every trial bit, so channel 1 ends at code 0 and channel 0 at 127
    codes = [sum(1 << bit for bit in range(7) if found["trim%d_end" % (7 * channel + bit)] > 0.6)
             for channel in (0, 1)]
    assert codes == [127, 0]


def test_one_monitoring_cycle_from_the_second_edge_after_done():
    time = np.arange(0.0, 24e-6, 5e-9)
    clock = np.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, VDD, 0.0) * (time >= 0.5e-6)
    # 10 uA in the averaged cycle, 30 uA before and after it
    supply = np.where((time >= 20.5e-6) & (time < 21.5e-6), -10e-6, -30e-6)
    wave = {"time": time, "clk": clock, "supply": supply}
    power, window = calibration.monitoring_power(wave, VDD, 19.0e-6, calibration.DUAL_MONITOR_CYCLES)
    assert power == pytest.approx(12e-6, rel=1e-2)
    assert window[0] == pytest.approx(20.5e-6, abs=1e-8) and window[1] == pytest.approx(21.5e-6, abs=1e-8)
    # the run stops DUAL_MONITOR_US after DONE, past the end of that cycle
    assert 19.0e-6 + calibration.DUAL_MONITOR_US * 1e-6 > window[1] + 50e-9
    with pytest.raises(ngspice.SimulationError):
        calibration.monitoring_power(wave, VDD, 21.0e-6, 2)
