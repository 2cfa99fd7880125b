"""Offset before trim from the front end's levels and the comparator's turnover."""

import pytest

from benches import offset
from diecal import ngspice


def result(vdiff_64=5e-3, turnover=-1e-3, step=0.75e-3):
    return {"vdiff_64": vdiff_64, "vdiff_63": vdiff_64 + 0.6e-3, "vdiff_65": vdiff_64 - step, "turnover": turnover}


def test_offset_is_the_level_at_64_less_the_turnover():
    assert offset.offset_from(result()) == (pytest.approx(6.0), pytest.approx(0.75))
    assert offset.offset_from(result(-5e-3, 1e-3)) == (pytest.approx(-6.0), pytest.approx(0.75))


def test_a_step_of_the_wrong_sign_fails():
    with pytest.raises(ngspice.SimulationError):
        offset.offset_from(result(step=-0.75e-3))


def test_a_turnover_at_the_end_of_the_bisection_fails():
    with pytest.raises(ngspice.SimulationError):
        offset.offset_from(result(turnover=offset.SPAN_V / 2 * (1 - 2.0 ** -offset.PROBES)))


def decision_lines(count, decided=True):
    lines = []
    for probe in range(count):
        xa, xb = (0.002, 1.2) if decided else (1.2, 1.2)
        lines.append("decision %g %g %g %g" % (1e-3 * probe, 1.2 * (probe % 2), xa, xb))
    return "\n".join(lines)


def test_decisions_are_read_and_checked():
    found = offset.decisions(decision_lines(offset.PROBES), 1.2)
    assert [decision for _, decision in found] == [probe % 2 for probe in range(offset.PROBES)]
    with pytest.raises(ngspice.SimulationError):
        offset.decisions(decision_lines(offset.PROBES, decided=False), 1.2)
    with pytest.raises(ngspice.SimulationError):
        offset.decisions(decision_lines(offset.PROBES - 1), 1.2)
    with pytest.raises(ngspice.SimulationError):
        offset.decisions(decision_lines(offset.PROBES).replace("decision 0 0", "decision 0 x"), 1.2)


def test_far_ends_in_both_orders():
    assert offset.other_temperature(-40.0) == 85.0
    assert offset.other_temperature(85.0) == -40.0
    assert offset.other_supply(1.08) == 1.32
    assert offset.other_supply(1.32) == 1.08


def test_source_impedance_comes_from_the_detector(tmp_path):
    found = offset.source_impedance()
    assert "w=" in found["rppd"] and "l=" in found["cap_cmim"]
    broken = tmp_path / "detector.sp"
    broken.write_text(offset.DETECTOR_FILE.read_text().replace("XCFP", "XCFQ"))
    with pytest.raises(ValueError):
        offset.source_impedance(broken)
