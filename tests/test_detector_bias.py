from pathlib import Path

import pytest

from diecal import loopgain

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = (ROOT / "circuits" / "detector_bias.sp").read_text()


def test_loop_probe_breaks_the_x_loop_at_xmx():
    probe = loopgain.open_subckt(CIRCUIT, "detector_bias", "XMX", "Y", "detector_bias_probe")
    lines = probe.splitlines()
    assert lines[0].split() == [".subckt", "detector_bias_probe", "IREF", "REF_OK", "EN", "IDET", "BIAS_OK",
                                "VDD", "VSS", "Y", "detector_bias_probe_X"]
    gate_lines = [line.split() for line in lines if line.split()[:1] == ["XMX"]]
    assert len(gate_lines) == 1 and gate_lines[0][1:4] == ["X", "detector_bias_probe_X", "FT"]
    assert sum("detector_bias_probe_X" in line for line in lines) == 2
    assert lines[-1] == ".ends detector_bias_probe"


def test_loop_probe_refuses_a_gate_on_another_net():
    with pytest.raises(ValueError):
        loopgain.open_subckt(CIRCUIT, "detector_bias", "XMX", "X", "detector_bias_probe")
    with pytest.raises(ValueError):
        loopgain.open_subckt(CIRCUIT, "detector_bias", "XMNOPE", "Y", "detector_bias_probe")
