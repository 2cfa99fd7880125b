"""Reading the calibration run: timing from EN, the final-code check and the monitoring power."""

import numpy as np
import pytest

from benches import calibration
from diecal import ngspice


def check_text(decisions, decided=True):
    lines = []
    for index, (code, q) in enumerate(decisions):
        xa, xb = (1.2, 0.003) if q == 0 else (0.003, 1.2)
        if not decided:
            xa = xb = 1.2
        lines.append("check%d code %d q %g xa %g xb %g vdiff %g" % (index, code, 1.2 * q, xa, xb, 0.5e-3))
    return "\n".join(lines)


def test_check_reads_three_decided_decisions():
    found = calibration.checks(check_text([(64, 0), (70, 0), (72, 1)]), 1.2)
    assert [probe["decision"] for probe in found] == [0, 0, 1]
    assert [probe["code"] for probe in found] == [64, 70, 72]


def test_undecided_latch_fails():
    with pytest.raises(ngspice.SimulationError):
        calibration.checks(check_text([(64, 0), (70, 0), (72, 1)], decided=False), 1.2)


def test_missing_or_garbled_check_fails():
    with pytest.raises(ngspice.SimulationError):
        calibration.checks(check_text([(64, 0), (70, 0)]), 1.2)
    with pytest.raises(ngspice.SimulationError):
        calibration.checks(check_text([(64, 0), (70, 0), (71, 0), (72, 1)]), 1.2)
    garbled = check_text([(64, 0), (70, 0), (72, 1)]).replace("q 0 ", "q zero ", 1)
    with pytest.raises(ngspice.SimulationError):
        calibration.checks(garbled, 1.2)


def waves(tau=0.5e-6, offset=2e-3):
    """EN at 1 us, BIAS_OK at 4 us, SEARCH at 30 us, DONE at 37 us, with a 1 MHz clock."""
    time = np.arange(0.0, 50e-6, 5e-9)
    vdd = 1.2

    def step(moment):
        return np.where(time >= moment, vdd, 0.0)

    clock = np.where(((time - 0.5e-6) % 1e-6) < 0.5e-6, vdd, 0.0) * (time >= 0.5e-6)
    difference = offset * (1 - np.exp(-np.clip(time - 4e-6, 0, None) / tau))
    supply = np.where(time >= 37e-6, -20e-6, -15e-6)
    return {"time": time, "en": step(1e-6), "clk": clock, "bias_ok": step(4e-6), "search": step(30e-6),
            "done": step(37e-6), "alarm": 0 * time, "outp": 1.0 + difference, "outn": 1.0 + 0 * time,
            "supply": supply}


def test_timing_from_en_and_settling():
    tau, offset = 0.5e-6, 2e-3
    found = calibration.timing(waves(tau, offset), 1.2)
    assert found["ok"] - found["en"] == pytest.approx(3e-6, abs=1e-8)
    assert found["done"] - found["en"] == pytest.approx(36e-6, abs=1e-8)
    # within 0.19 mV of the final level after tau ln(2 mV / 0.19 mV) from BIAS_OK
    assert found["settled"] - 4e-6 == pytest.approx(tau * np.log(offset / 0.19e-3), rel=0.02)


def test_monitoring_power_over_whole_cycles_after_done():
    power, (start, stop) = calibration.monitoring_power(waves(), 1.2, 37e-6)
    assert power == pytest.approx(24e-6, rel=1e-6)
    assert start > 37e-6 and stop - start == pytest.approx(4e-6, rel=1e-3)


def test_monitoring_power_needs_cycles_after_done():
    with pytest.raises(ngspice.SimulationError):
        calibration.monitoring_power(waves(), 1.2, 47e-6)
