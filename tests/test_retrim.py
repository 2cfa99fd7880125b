"""Reading the re-trim run: codes, blind time and the first trial, on waveforms with known answers."""

import numpy as np
import pytest

from benches import retrim
from diecal import logic_model, ngspice

VDD = 1.08


def waves(enable_code=70, retrim_code=71, due_us=None, blind_us=9.0, alarm_us=None, drop_v=0.5, drift_v=0.0,
          first_error_v=0.0):
    """The channel as the logic drives it: enable search 13 to 20 us, a re-trim from the due edge."""
    due = retrim.due_edge_us() if due_us is None else due_us
    time = np.arange(0.0, retrim.stop_us() * 1e-6, 0.5e-9)
    us = time * 1e6

    def high(start, stop=1e9):
        return np.where((us >= start) & (us < stop), VDD, 0.0)

    done = high(20.0, due) + high(due + blind_us)
    search = high(13.0, 20.0) + high(due + 2.0, due + blind_us)
    code = np.where(us < 20.0, 64, enable_code)
    code = np.where((us >= due) & (us < due + blind_us), 64, code)
    code = np.where(us >= due + blind_us, retrim_code, code)
    # the sinks pull OUTP down by drop_v, then the carrier lets it move by drift_v until the due edge
    force_us = retrim.forcing_window()[0] * 1e6
    start_us = due - retrim.SAMPLE_BEFORE_NS * 1e-3
    held = (us > force_us + 0.001) & (us < due + 0.05)
    moved = drift_v * np.clip((us - start_us) / (due - start_us), 0, 1)
    outp = 0.9 - (drop_v - moved) * held
    # the first re-trim trial sits first_error_v away from the enable's first trial
    outp = outp + first_error_v * ((us >= due + 2.0) & (us < due + 3.0))
    alarm = high(*alarm_us) if alarm_us else 0 * time
    return {"time": time, "en": high(1.0), "bias_ok": high(5.0), "done": done, "alarm": alarm, "search": search,
            "off": VDD - done, "outp": outp, "outn": 0.9 + 0 * time, "code": code.astype(float)}


def test_due_edge_agrees_with_the_cycle_model():
    sequencer = logic_model.Sequencer()
    falls = []
    done = False
    for edge in range(1, int(retrim.stop_us()) + 1):
        out = sequencer.edge(edge > 5, edge > retrim.RETRIM_US, retrim.PERIOD_SELECT, 0, False)
        if done and not out.done:
            falls.append(edge)
        done = out.done
    assert falls == [retrim.due_edge_us()]
    start, stop = retrim.window()
    # whole carrier periods, so the cancelling source leaves no step
    periods = (stop - start) * 24e9
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_codes_and_blind_time_in_both_orders():
    found = retrim.analyse(waves(70, 71), VDD)
    assert (found["enable_code"], found["retrim_code"]) == (70, 71)
    assert found["blind_cycles"] == pytest.approx(9.0, abs=0.01)
    found = retrim.analyse(waves(71, 69, blind_us=11.0), VDD)
    assert found["retrim_code"] - found["enable_code"] == -2
    assert found["blind_cycles"] == pytest.approx(11.0, abs=0.01)


def test_pull_down_and_first_trial():
    # OFF is read where it crosses half the supply, a quarter of a nanosecond before the due edge
    found = retrim.analyse(waves(drop_v=0.5, drift_v=0.02, first_error_v=0.4e-3), VDD)
    assert found["pulldown_mv"] == pytest.approx(480.0, rel=0.01)
    assert found["carrier_drift_mv"] == pytest.approx(20.0, rel=0.05)
    found = retrim.analyse(waves(drop_v=0.3, drift_v=-0.01), VDD)
    assert found["pulldown_mv"] == pytest.approx(310.0, rel=0.01)
    assert found["carrier_drift_mv"] == pytest.approx(-10.0, rel=0.05)
    found = retrim.analyse(waves(drop_v=0.5, first_error_v=0.4e-3), VDD)
    assert found["first_trial_error_mv"] == pytest.approx(0.4, rel=0.01)
    assert found["first_trial_us"] == pytest.approx(2.0, abs=0.01)


def test_alarm_during_the_re_trim_is_seen():
    found = retrim.analyse(waves(alarm_us=(retrim.due_edge_us() + 1, retrim.due_edge_us() + 2)), VDD)
    assert found["alarm_peak"] > VDD / 2


def test_re_trim_off_its_due_edge_fails():
    with pytest.raises(ngspice.SimulationError, match="due edge"):
        retrim.analyse(waves(due_us=retrim.due_edge_us() + 1), VDD)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        retrim.waveforms.read_wrdata(tmp_path / "missing.data", retrim.WAVES)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time " + " ".join(retrim.SAVED) + "\n0 1 2\n0 nan 2\n")
    with pytest.raises(ValueError):
        retrim.waveforms.read_wrdata(garbled, retrim.WAVES)
    flat = waves()
    flat["done"] = 0 * flat["done"]
    with pytest.raises(ValueError):
        retrim.analyse(flat, VDD)
