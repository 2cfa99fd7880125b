"""Reflection, trim shift and switch voltages of the off-state bench on waveforms with known answers."""

import math

import numpy as np
import pytest

from diecal import offstate

PERIOD = 1 / 24e9
AMPLITUDE = 1.0
OHMS = 50.0


def carrier(load_ohms, periods=20.3, points=16):
    """A 50 ohm sine source into a resistive load, on a grid that ends mid-period."""
    time = np.arange(0, periods * PERIOD, PERIOD / points)
    source = AMPLITUDE * np.sin(2 * math.pi * time / PERIOD)
    if math.isinf(load_ohms):
        port = source.copy()
    else:
        port = source * load_ohms / (load_ohms + OHMS)
    return time, source, port


def reflected(load_ohms):
    time, source, port = carrier(load_ohms)
    delivered = offstate.delivered_power(time, source, port, OHMS, PERIOD, 2 * PERIOD)
    return offstate.reflected_db(offstate.available_power(AMPLITUDE, OHMS), delivered)


def test_matched_load_takes_the_available_power():
    time, source, port = carrier(OHMS)
    delivered = offstate.delivered_power(time, source, port, OHMS, PERIOD, 2 * PERIOD)
    assert delivered == pytest.approx(AMPLITUDE ** 2 / 400, rel=1e-3)
    assert reflected(OHMS) < -60


def test_open_reflects_everything():
    assert reflected(math.inf) == pytest.approx(0.0, abs=1e-9)


def test_150_ohm_reflects_a_quarter():
    # |(150 - 50)/(150 + 50)|^2 = 1/4
    assert reflected(150.0) == pytest.approx(10 * math.log10(0.25), abs=0.01)
    # 16.7 ohm reflects the same share
    assert reflected(50.0 / 3) == pytest.approx(10 * math.log10(0.25), abs=0.01)


def test_swapped_source_and_port_fail():
    time, source, port = carrier(150.0)
    delivered = offstate.delivered_power(time, port, source, OHMS, PERIOD, 2 * PERIOD)
    assert delivered < 0
    with pytest.raises(ValueError):
        offstate.reflected_db(offstate.available_power(AMPLITUDE, OHMS), delivered)


def test_period_mean_uses_whole_periods():
    time = np.arange(0, 10.5 * PERIOD, PERIOD / 7)
    values = 2.0 + np.sin(2 * math.pi * time / PERIOD)
    assert offstate.period_mean(time, values, PERIOD, 0.0) == pytest.approx(2.0, abs=1e-3)
    assert offstate.period_mean(time, values, PERIOD, 0.25 * PERIOD) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("start", [-PERIOD, 10 * PERIOD])
def test_period_mean_needs_a_whole_period(start):
    time = np.arange(0, 10.5 * PERIOD, PERIOD / 8)
    with pytest.raises(ValueError):
        offstate.period_mean(time, np.ones_like(time), PERIOD, start)


def test_period_mean_rejects_garbled_waves():
    time = np.arange(0, 4 * PERIOD, PERIOD / 8)
    values = np.ones_like(time)
    values[5] = math.nan
    with pytest.raises(ValueError):
        offstate.period_mean(time, values, PERIOD, 0.0)
    with pytest.raises(ValueError):
        offstate.period_mean(time, np.ones(3), PERIOD, 0.0)
    with pytest.raises(ValueError):
        offstate.period_mean(time[::-1], values, PERIOD, 0.0)


def test_reflected_db_rejects_bad_powers():
    with pytest.raises(ValueError):
        offstate.reflected_db(0.0, 0.0)
    with pytest.raises(ValueError):
        offstate.reflected_db(1e-3, math.nan)
    with pytest.raises(ValueError):
        offstate.reflected_db(1e-3, 1.5e-3)
    with pytest.raises(ValueError):
        offstate.available_power(math.nan, OHMS)


def test_trim_shift_sign_and_scale():
    # 6.3 nA more in the detector side over 30 kOhm pulls OUTP down by 0.19 mV
    shift = offstate.trim_shift_mv((5e-6, 5e-6), (5.0063e-6, 5e-6), 30e3)
    assert shift == pytest.approx(-0.189, abs=1e-3)
    # the same change on the replica side moves it up
    assert offstate.trim_shift_mv((5e-6, 5e-6), (5e-6, 5.0063e-6), 30e3) == pytest.approx(0.189, abs=1e-3)
    # a common change cancels
    assert offstate.trim_shift_mv((5e-6, 5e-6), (5.1e-6, 5.1e-6), 30e3) == pytest.approx(0.0, abs=1e-9)


def test_trim_shift_rejects_bad_input():
    with pytest.raises(ValueError):
        offstate.trim_shift_mv((5e-6, math.nan), (5e-6, 5e-6), 30e3)
    with pytest.raises(ValueError):
        offstate.trim_shift_mv((5e-6,), (5e-6, 5e-6), 30e3)
    with pytest.raises(ValueError):
        offstate.trim_shift_mv((5e-6, 5e-6), (5e-6, 5e-6), 0.0)


NETLIST = """
.subckt other A B
XM9 A A B B sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt atten RFIN RFOUT SER VSS
* switches
XMA RFIN GA MID VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; series
XRGA SER GA VSS rppd w=0.5u l=46u b=0
XRM MID VSS VSS rppd ;mos arm
XMB MID GB RFOUT VSS sg13_lv_nmos w=10u l=0.13u ng=4
.ends atten
"""


def test_switch_terminals():
    ports, terminals = offstate.switch_terminals(NETLIST, "atten")
    assert ports == ["rfin", "rfout", "ser", "vss"]
    assert terminals == {"xma": ("rfin", "ga", "mid", "vss"), "xmb": ("mid", "gb", "rfout", "vss")}
    with pytest.raises(ValueError):
        offstate.switch_terminals(NETLIST, "detector")
    with pytest.raises(ValueError):
        offstate.switch_terminals(".subckt atten A B\nR1 A B 1\n.ends atten\n", "atten")


def stress_waves(first, second):
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "a": first * np.sin(time * 5e9), "b": second * np.sin(time * 5e9),
            "g": np.zeros_like(time)}


@pytest.mark.parametrize("first, second, device", [(0.4, 1.3, "xm2"), (1.3, 0.4, "xm1")])
def test_device_stress_picks_the_worst_in_either_order(first, second, device):
    # xm1 drain on a, xm2 drain on b, both with grounded gate, source and bulk
    terminals = {"xm1": ("a", "g", "0", "0"), "xm2": ("b", "g", "0", "0")}
    worst = offstate.device_stress(stress_waves(first, second), terminals)
    peak = max(first, second) * max(abs(np.sin(np.linspace(0, 1e-9, 11) * 5e9)))
    assert worst["vds"] == (pytest.approx(peak), device)
    assert worst["vgd"] == (pytest.approx(peak), device)
    assert worst["vdb"] == (pytest.approx(peak), device)
    assert worst["vgs"][0] == 0.0


def test_device_stress_rejects_missing_and_garbled_nodes():
    waves = stress_waves(1.0, 1.0)
    with pytest.raises(ValueError):
        offstate.device_stress(waves, {"xm1": ("c", "g", "0", "0")})
    waves["a"][3] = math.nan
    with pytest.raises(ValueError):
        offstate.device_stress(waves, {"xm1": ("a", "g", "0", "0")})
    del waves["time"]
    with pytest.raises(ValueError):
        offstate.device_stress(waves, {"xm1": ("b", "g", "0", "0")})


def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time  rfin  xafe.a_in\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    waves = offstate.read_waves(path)
    assert list(waves["xafe.a_in"]) == [2, 4, 6]
    path.write_text(" time  rfin\n 0 1\n 1e-12 x\n 2e-12 5\n")
    with pytest.raises(ValueError):
        offstate.read_waves(path)
    path.write_text(" time  rfin\n 0 1 7\n 1e-12 3 4\n 2e-12 5 6\n")
    with pytest.raises(ValueError):
        offstate.read_waves(path)
    with pytest.raises(FileNotFoundError):
        offstate.read_waves(tmp_path / "none.txt")


EXTRACTED = """.subckt detector RFIN OUTP OUTN IDET EN VDD VSS
X0 VSS gn dn VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u
X2 dp gp VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u
X3 VSS gp dp VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u
X9 OUTP IDET dp VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X14 net_a VDD VSS rppd l=57.9u w=1u b=0
X35 net_a OUTP VSS rppd l=57.9u w=1u b=0
X42 net_b VDD VSS rppd l=57.9u w=1u b=0
X27 net_b OUTN VSS rppd l=57.9u w=1u b=0
X13 OUTP VSS cap_cmim l=36.5u w=36.5u
Cw0 OUTP VSS 1e-15
.ends detector
"""


def test_side_fingers_carry_the_sign_of_their_orientation():
    assert offstate.side_fingers(EXTRACTED, "gp", "dp") == [("x2", 1), ("x3", -1)]
    assert offstate.side_fingers(EXTRACTED, "gn", "dn") == [("x0", -1)]
    with pytest.raises(ValueError):
        offstate.side_fingers(EXTRACTED, "gp", "dn")
    with pytest.raises(ValueError):
        offstate.side_fingers(EXTRACTED, "gp", "dp", subckt="atten")


def test_resistor_chain_follows_the_segments_in_order():
    chain = offstate.resistor_chain(EXTRACTED, "vdd", "outp")
    assert [device[0] for device in chain] == ["x14", "x35"]
    assert chain[0][2] == "rppd" and chain[0][3] == "l=57.9u w=1u b=0"
    assert [device[0] for device in offstate.resistor_chain(EXTRACTED, "vdd", "outn")] == ["x42", "x27"]
    # the schematic's single load
    schematic = ".subckt detector OUTP VDD VSS\nXRLP VDD OUTP VSS rppd w=1u l=115.8u b=0\n.ends detector\n"
    assert [device[0] for device in offstate.resistor_chain(schematic, "vdd", "outp")] == ["xrlp"]


def test_resistor_chain_refuses_a_tapped_or_missing_path():
    tapped = EXTRACTED.replace("X13 OUTP VSS", "X13 net_a VSS")
    with pytest.raises(ValueError):
        offstate.resistor_chain(tapped, "vdd", "outp")
    with pytest.raises(ValueError):
        offstate.resistor_chain(EXTRACTED, "vdd", "idet")


def test_continued_instance_lines_are_read_whole():
    continued = EXTRACTED.replace("X3 VSS gp dp VSS sg13_lv_nmos ad=1p", "X3 VSS gp dp VSS sg13_lv_nmos\n+ ad=1p")
    assert offstate.side_fingers(continued, "gp", "dp") == [("x2", 1), ("x3", -1)]


FINGERS = """* atten, finger by finger
.subckt atten RFIN RFOUT SER VSS
XMA0 RFIN GA MID VSS sg13_lv_nmos w=5u l=0.13u
XMA1 MID GA RFIN VSS sg13_lv_nmos w=5u l=0.13u
XRGA SER GA VSS rppd w=0.5u l=46u b=0
XMB MID GB RFOUT VSS sg13_lv_nmos
+ w=10u l=0.13u ng=4
.ends atten
"""


def test_the_finger_form_replaces_only_the_attenuator():
    cells = NETLIST + EXTRACTED
    swapped = offstate.replace_subckt(cells, FINGERS, "atten")
    ports, terminals = offstate.switch_terminals(swapped, "atten")
    assert ports == ["rfin", "rfout", "ser", "vss"]
    assert sorted(terminals) == ["xma0", "xma1", "xmb"]
    assert terminals["xmb"] == ("mid", "gb", "rfout", "vss")
    assert swapped.lower().count(".subckt atten") == 1
    assert offstate.side_fingers(swapped, "gp", "dp") == [("x2", 1), ("x3", -1)]


def test_a_finger_form_with_other_ports_or_none_fails():
    with pytest.raises(ValueError):
        offstate.replace_subckt(NETLIST, FINGERS.replace("RFOUT SER VSS", "RFOUT VSS SER"), "atten")
    with pytest.raises(ValueError):
        offstate.replace_subckt(NETLIST, EXTRACTED, "atten")
    with pytest.raises(ValueError):
        offstate.replace_subckt(NETLIST + NETLIST, FINGERS, "atten")
    with pytest.raises(ValueError):
        offstate.replace_subckt(NETLIST, FINGERS.replace(".ends atten\n", ""), "atten")


def form(reflected_db, shift_mv, vds):
    return {"reflected_db": reflected_db, "trim_shift_mv": shift_mv,
            "stress": {name: (vds if name == "vds" else 0.5, "x0") for name in offstate.STRESSES}}


@pytest.mark.parametrize("order", [("joined", "fingers"), ("fingers", "joined")])
def test_the_worse_form_sets_each_figure_in_either_order(order):
    results = {"joined": form(-0.93, 0.0001, 0.99), "fingers": form(-0.99, -0.0003, 1.02)}
    worst = offstate.worse_forms({name: results[name] for name in order})
    assert worst["reflected_db"] == -0.99
    assert worst["trim_shift_mv"] == -0.0003
    assert worst["stress"]["vds"] == 1.02


def test_a_form_without_its_figures_fails():
    with pytest.raises(ValueError):
        offstate.worse_forms({"joined": form(-0.93, 0.0001, 0.99)})
    with pytest.raises(ValueError):
        offstate.worse_forms({"joined": form(-0.93, 0.0001, 0.99), "fingers": form(math.nan, 0.0, 1.0)})
    broken = form(-0.99, 0.0, 1.0)
    del broken["stress"]["vgs"]
    with pytest.raises(ValueError):
        offstate.worse_forms({"joined": form(-0.93, 0.0001, 0.99), "fingers": broken})


def test_a_missing_finger_netlist_fails_with_its_path(tmp_path):
    from benches import offstate as bench
    from diecal import ngspice
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    with pytest.raises(ngspice.SimulationError, match="make layout"):
        bench.finger_netlist(cells, tmp_path, tmp_path / "missing" / "atten.spice")
    finger_file = tmp_path / "atten.spice"
    finger_file.write_text(FINGERS)
    path = bench.finger_netlist(cells, tmp_path, finger_file)
    assert "xma1" in offstate.switch_terminals(path.read_text(), "atten")[1]
