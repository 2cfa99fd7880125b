import pytest

from diecal import fingers

TWO = """.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X1 VSS B A VSS sg13_lv_nmos ad=2p pd=6u as=5p ps=12u w=5u l=0.5u pre_layout=0
X2 A VSS rppd l=3u w=0.5u b=0
Cw0 A VSS 1e-15
.ends cell
"""


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def mos_lines(text):
    return [line for line in fingers.merge(text).splitlines() if "sg13_lv_nmos" in line]


def test_parallel_fingers_join_with_summed_width_and_oriented_areas():
    lines = fingers.merge(TWO).splitlines()
    mos = mos_lines(TWO)
    assert len(mos) == 1
    assert mos[0].split()[:5] == ["X0", "A", "B", "VSS", "VSS"]
    found = params(mos[0])
    assert float(found["w"]) == pytest.approx(10e-6)
    assert found["ng"] == "2"
    # X1 is drawn the other way round: its source area joins the drain side
    assert float(found["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(found["as"]) == pytest.approx(3e-12 + 2e-12)
    assert float(found["pd"]) == pytest.approx(4e-6 + 12e-6)
    assert float(found["ps"]) == pytest.approx(8e-6 + 6e-6)
    assert "X2 A VSS rppd l=3u w=0.5u b=0" in lines
    assert "Cw0 A VSS 1e-15" in lines


def test_order_of_the_fingers_keeps_the_totals():
    first, second = TWO.splitlines()[1], TWO.splitlines()[2]
    mos = mos_lines(TWO.replace(first + "\n" + second, second + "\n" + first))[0]
    found = params(mos)
    # now oriented as X1 (drain VSS): the drain side holds X1's ad and X0's as
    assert mos.split()[1] == "VSS"
    assert float(found["ad"]) == pytest.approx(2e-12 + 3e-12)
    assert float(found["as"]) == pytest.approx(5e-12 + 1e-12)
    assert float(found["w"]) == pytest.approx(10e-6)


def test_other_length_or_gate_stays_apart():
    assert len(mos_lines(TWO.replace("w=5u l=0.5u pre_layout=0\nX2", "w=5u l=1u pre_layout=0\nX2"))) == 2
    assert len(mos_lines(TWO.replace("X1 VSS B A", "X1 VSS A B"))) == 2


def test_finger_counts_add_up():
    mos = mos_lines(TWO.replace("w=5u l=0.5u pre_layout=0\nX1", "w=5u l=0.5u pre_layout=0 ng=3\nX1"))[0]
    assert params(mos)["ng"] == "4"


def test_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(TWO.replace("w=5u l=0.5u pre_layout=0\nX1", "l=0.5u pre_layout=0\nX1"))
    with pytest.raises(fingers.NetlistError):
        fingers.merge(TWO.replace("ad=1p", "ad=1q"))
    with pytest.raises(fingers.NetlistError):
        fingers.merge(".subckt cell A\n.ends cell\n")
    with pytest.raises(FileNotFoundError):
        fingers.main(["fingers", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(fingers.NetlistError):
        fingers.main(["fingers", str(empty), str(tmp_path / "out.spice")])
