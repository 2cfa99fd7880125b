"""The held-state start of the logic power run: the netlist read, the Icarus bench's states and the initial conditions."""

import pytest

from benches import logic_power
from diecal import ngspice

PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}
NETLIST = """* toy
.subckt toy CLK EN TRIM0 DONE VDD VSS
Xinv n5 EN VDD VSS sg13g2_inv_1
Xff_a TRIM0 CLK n5 EN VDD VSS sg13g2_dfrbpq_1
Xff_b n7 CLK TRIM0 EN VDD VSS sg13g2_dfrbpq_1
Xout DONE n7 VDD VSS sg13g2_inv_1
.ends toy
"""


def test_netlist_reads_each_instance_by_the_kit_pins():
    header, instances = logic_power.cells_of(NETLIST, PORTS)
    assert header == ["CLK", "EN", "TRIM0", "DONE", "VDD", "VSS"]
    assert instances[1] == ("Xff_a", "sg13g2_dfrbpq_1", {"Q": "TRIM0", "CLK": "CLK", "D": "n5", "RESET_B": "EN",
                                                        "VDD": "VDD", "VSS": "VSS"})


def test_instance_with_the_wrong_pin_count_or_cell_fails():
    with pytest.raises(ngspice.SimulationError):
        logic_power.cells_of(NETLIST.replace("Xinv n5 EN VDD", "Xinv n5 VDD"), PORTS)
    with pytest.raises(ngspice.SimulationError):
        logic_power.cells_of(NETLIST.replace("sg13g2_inv_1\nXff_a", "sg13g2_buf_1\nXff_a"), PORTS)
    with pytest.raises(ngspice.SimulationError):
        logic_power.cells_of("* nothing\n", PORTS)


def test_bench_names_every_net_once_and_prints_each_flop():
    header, instances = logic_power.cells_of(NETLIST, PORTS)
    text, flops = logic_power.state_bench(header, instances, ["CLK", "EN"])
    assert flops == [("Xff_a", "TRIM0"), ("Xff_b", "n7")]
    assert "reg CLK = 1'b0;" in text and "wire CLK;" not in text and text.count("wire n5;") == 1
    assert "sg13g2_dfrbpq_1 Xff_b (.Q(n7), .CLK(CLK), .D(TRIM0), .RESET_B(EN));" in text
    assert '$display("flop Xff_b %b", n7);' in text and '$display("port TRIM0 %b", TRIM0);' in text


FLOPS = [("Xff_a", "TRIM0"), ("Xff_b", "n7")]


def test_states_read_in_either_order():
    for text in ("DONE 1\nflop Xff_a 1\nflop Xff_b 0\nport TRIM0 1\n", "flop Xff_b 0\nport TRIM0 1\nflop Xff_a 1\nDONE 1\n"):
        assert logic_power.read_states(text, FLOPS) == ({"Xff_a": 1, "Xff_b": 0}, {"TRIM0": 1})


@pytest.mark.parametrize("text", ["DONE 0\nflop Xff_a 1\nflop Xff_b 0\n", "flop Xff_a 1\nflop Xff_b 0\n",
                                  "DONE 1\nflop Xff_a x\nflop Xff_b 0\n", "DONE 1\nflop Xff_a 1\n",
                                  "DONE 1\nflop Xff_a 1\nflop Xff_b 0\nport TRIM0 z\n"])
def test_states_missing_unknown_or_short_of_done_fail(text):
    with pytest.raises(ngspice.SimulationError):
        logic_power.read_states(text, FLOPS)


def test_initial_conditions_set_q_and_the_master_latch_at_its_inverse():
    lines = logic_power.initial_conditions([("Xff_a", "TRIM0", 1), ("Xff_b", "n7", 0)], ["TRIM0", "DONE"], 1.2)
    assert lines.splitlines() == [".ic v(trim0)=1.2000 v(xctrl.xff_a.net6)=0.0000",
                                  ".ic v(xctrl.n7)=0.0000 v(xctrl.xff_b.net6)=1.2000"]
