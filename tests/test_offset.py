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


def levels(extra_uv=0.0, heavy_na=0.0, ohms=60e3):
    """Levels at 63, 64 and 65 and the bits' currents of a DAC with 12.5 nA units, its top bit
    heavy_na heavy, on a transresistance of ohms, with the step from 63 to 64 extra_uv larger
    than the currents give."""
    currents = [12.5e-9 * 2 ** bit + (heavy_na * 1e-9 if bit == 6 else 0.0) for bit in range(7)]
    found = {"bit_current_%d_%d" % (code, bit): current for code in (63, 64, 65) for bit, current in enumerate(currents)}
    for code in (63, 64, 65):
        found["vdiff_%d" % code] = 48e-3 - ohms * sum(current for bit, current in enumerate(currents) if code >> bit & 1)
    found["vdiff_64"] -= extra_uv * 1e-6
    return found


def test_bit_weights_come_from_the_currents_and_the_step():
    # 12.5 nA on 60 kOhm is 0.75 mV, and 5 nA more on bit 6 is 0.3 mV
    dac, error_uv = offset.dac_from(levels(heavy_na=5.0))
    assert dac.weights_mv[0] == pytest.approx(0.75)
    assert dac.weights_mv[5] == pytest.approx(24.0)
    assert dac.weights_mv[6] == pytest.approx(48.3)
    assert dac.step_mv(64) == pytest.approx(1.05)
    assert error_uv == pytest.approx(0.0, abs=1e-6)
    # twice the transresistance doubles every weight
    assert offset.dac_from(levels(ohms=120e3))[0].weights_mv[3] == pytest.approx(12.0)


@pytest.mark.parametrize("extra_uv", [0.3, -0.3, 0.7, -1.2])
def test_superposition_error_is_the_predicted_less_the_measured_step(extra_uv):
    # a lower 64 is a larger measured step than the currents predict
    assert offset.dac_from(levels(extra_uv))[1] == pytest.approx(-extra_uv)


def test_a_dead_bit_a_rising_step_or_a_missing_figure_fails():
    found = levels()
    found["bit_current_64_3"] = 0.0
    with pytest.raises(ngspice.SimulationError):
        offset.dac_from(found)
    found = levels()
    found["vdiff_63"], found["vdiff_65"] = found["vdiff_65"], found["vdiff_63"]
    with pytest.raises(ngspice.SimulationError):
        offset.dac_from(found)
    found = levels()
    del found["bit_current_63_5"]
    with pytest.raises(KeyError):
        offset.dac_from(found)
