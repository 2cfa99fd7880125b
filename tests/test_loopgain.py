import numpy as np
import pytest

from diecal import loopgain

NETLIST = """* cells
.subckt other A B
R1 A B 1k
.ends other
.subckt bias VREF EN IDET
+ VDD VSS
XMOA DA VR TL VSS sg13_lv_nmos w=4u l=2u ng=1
XMOB PG VREF TL VSS sg13_lv_nmos w=4u l=2u ng=1
.ends bias
"""


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_combine_recovers_loaded_loop_gain():
    frequency = np.logspace(2, 9, 300)
    gain = two_pole(frequency, 500.0, 1e4, 5e6)
    forward_z = 1 / (1j * 2 * np.pi * frequency * 50e-15)
    return_z = 300e3 / (1 + 1j * 2 * np.pi * frequency * 300e3 * 40e-15)
    tv = gain + return_z / forward_z
    ti = (1 + gain) * forward_z / return_z
    expected = gain * forward_z / (forward_z + return_z)
    assert np.allclose(loopgain.combine(tv, ti), expected, rtol=1e-9)


def test_margins_of_two_pole_loop():
    # GBW equal to the second pole: crossing at 0.786 of it, 51.8 degrees
    pole_1, pole_2 = 1e3, 1e6
    frequency = np.logspace(1, 9, 2000)
    phase_margin, unity_gain = loopgain.margins(frequency, two_pole(frequency, pole_2 / pole_1, pole_1, pole_2))
    expected_f = pole_2 * np.sqrt((np.sqrt(5) - 1) / 2)
    expected_pm = 180 - np.degrees(np.arctan(expected_f / pole_1) + np.arctan(expected_f / pole_2))
    assert unity_gain == pytest.approx(expected_f, rel=0.01)
    assert phase_margin == pytest.approx(expected_pm, abs=0.3)
    assert 50 < phase_margin < 53


def test_margins_reject_positive_feedback():
    frequency = np.logspace(1, 9, 200)
    with pytest.raises(ValueError, match="not a negative-feedback"):
        loopgain.margins(frequency, -two_pole(frequency, 1000.0, 1e3, 1e6))


def test_margins_need_a_crossing():
    frequency = np.logspace(1, 4, 50)
    with pytest.raises(ValueError, match="stays above one"):
        loopgain.margins(frequency, two_pole(frequency, 1000.0, 1e6, 1e7))
    with pytest.raises(ValueError, match="below one"):
        loopgain.margins(frequency, two_pole(frequency, 0.5, 1e6, 1e7))


def test_margins_reject_unequal_vectors():
    with pytest.raises(ValueError):
        loopgain.margins([1.0, 2.0, 3.0], [1.0, 2.0])


def test_read_injection(tmp_path):
    table = tmp_path / "injection.dat"
    table.write_text("f vx vx vy vy ix ix iy iy\n"
                     "100 2 0 -100 0 1e-9 0 3e-6 0\n"
                     "200 1 1 -50 0 1e-9 1e-9 1e-6 0\n")
    frequency, tv, ti = loopgain.read_injection(table)
    assert list(frequency) == [100.0, 200.0]
    assert tv[0] == pytest.approx(50.0)
    assert ti[0] == pytest.approx(3000.0)
    assert tv[1] == pytest.approx(50 / (1 + 1j))


def test_read_injection_garbled_and_missing(tmp_path):
    with pytest.raises(ValueError, match="not nine numbers"):
        loopgain.read_injection("tests/cases/loop_injection_garbled.dat")
    with pytest.raises(OSError):
        loopgain.read_injection(tmp_path / "absent.dat")


def test_open_subckt_moves_the_gate():
    text = loopgain.open_subckt(NETLIST, "bias", "XMOA", "VR", "bias_probe")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "bias_probe", "VREF", "EN", "IDET", "VDD", "VSS", "VR", "bias_probe_X"]
    assert lines[1].split()[:5] == ["XMOA", "DA", "bias_probe_X", "TL", "VSS"]
    assert lines[2].split()[2] == "VREF"
    assert lines[-1] == ".ends bias_probe"


def test_open_subckt_fails_clearly():
    with pytest.raises(ValueError, match="gate is VREF"):
        loopgain.open_subckt(NETLIST, "bias", "XMOB", "VR", "bias_probe")
    with pytest.raises(ValueError, match="0 instances"):
        loopgain.open_subckt(NETLIST, "bias", "XMOZ", "VR", "bias_probe")
    with pytest.raises(ValueError, match="0 definitions"):
        loopgain.open_subckt(NETLIST, "detector", "XMOA", "VR", "bias_probe")
