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


def levels(extra_uv=0.0, heavy_mv=0.0):
    """Front-end levels of a DAC with 0.75 mV steps and its top bit heavy_mv heavy, with code 127
    extra_uv below its bit sum."""
    weights = [0.75e-3 * 2 ** bit + (heavy_mv * 1e-3 if bit == 6 else 0.0) for bit in range(7)]
    found = {}
    for code in (63, 64, 65, 66, 68, 72, 80, 96, 127):
        found["vdiff_%d" % code] = 48e-3 - sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    found["vdiff_127"] -= extra_uv * 1e-6
    return found


def test_bit_weights_come_from_the_levels_about_midscale():
    dac, error_uv = offset.dac_from(levels(heavy_mv=0.3))
    assert dac.weights_mv[0] == pytest.approx(0.75)
    assert dac.weights_mv[5] == pytest.approx(24.0)
    assert dac.weights_mv[6] == pytest.approx(48.3)
    assert dac.step_mv(64) == pytest.approx(1.05)
    assert error_uv == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("extra_uv, fails", [(0.3, False), (-0.3, False), (0.7, True), (-0.7, True)])
def test_superposition_is_held_to_half_a_microvolt(extra_uv, fails):
    if fails:
        with pytest.raises(ngspice.SimulationError):
            offset.dac_from(levels(extra_uv))
    else:
        # a lower 127 is a larger shift than the bits add up to
        assert offset.dac_from(levels(extra_uv))[1] == pytest.approx(-extra_uv)


def test_a_bit_that_raises_the_level_or_a_missing_level_fails():
    found = levels()
    found["vdiff_72"] = found["vdiff_64"] + 1e-3
    with pytest.raises(ngspice.SimulationError):
        offset.dac_from(found)
    found = levels()
    del found["vdiff_80"]
    with pytest.raises(KeyError):
        offset.dac_from(found)


def test_the_bench_reads_every_code_the_weights_need():
    assert set(offset.BIT_CODES + offset.CODES) == {63, 127} | {64 + 2 ** bit for bit in range(6)} | {64}
