"""Margins, drift and forcing currents of the channel bench, on figures with known answers."""

import pytest

from benches import channel
from diecal import ngspice

PROBES = {"detector": [("@n.xafe.xdet.x2.nsg13_lv_nmos[ids]", -1), ("@n.xafe.xdet.x3.nsg13_lv_nmos[ids]", 1)],
          "replica": [("@n.xafe.xdet.x0.nsg13_lv_nmos[ids]", -1)]}


def test_an_alarm_needs_the_output_below_the_turnover():
    assert channel.margin_mv(1, -12.5e-3, 0.1e-3) == pytest.approx(12.6)
    assert channel.margin_mv(0, -12.5e-3, 0.1e-3) == pytest.approx(-12.6)
    assert channel.margin_mv(0, 18.0e-3, -0.2e-3) == pytest.approx(18.2)
    with pytest.raises(ValueError):
        channel.margin_mv(2, 18.0e-3, 0.0)


@pytest.mark.parametrize("order", [("rf_off", "ref_above"), ("ref_above", "rf_off")])
def test_the_smallest_margin_wins_in_either_order(order):
    margins = {"rf_off": 19.5, "ref_above": 0.32}
    assert channel.smallest_margin({name: margins[name] for name in order}) == 0.32
    with pytest.raises(ValueError):
        channel.smallest_margin({})


def predicted(detector_rise, replica_rise):
    # two detector fingers each carrying half, one reported negative
    return {"ref_above_detector0_start": -2.5e-6, "ref_above_detector0_mean": -2.5e-6 - detector_rise / 2,
            "ref_above_detector1_start": 2.5e-6, "ref_above_detector1_mean": 2.5e-6 + detector_rise / 2,
            "ref_above_replica0_start": 5e-6, "ref_above_replica0_mean": 5e-6 + replica_rise}


def test_current_steps_sum_the_fingers_whichever_way_they_read():
    steps = channel.current_steps(predicted(0.97e-6, -0.014e-6), PROBES, "ref_above")
    assert steps == (pytest.approx(0.97e-6), pytest.approx(-0.014e-6))


def test_a_carrier_that_lowers_the_detector_current_fails():
    with pytest.raises(ngspice.SimulationError):
        channel.current_steps(predicted(-0.97e-6, 0.0), PROBES, "ref_above")
    with pytest.raises(KeyError):
        channel.current_steps({"ref_above_detector0_start": 0.0}, PROBES, "ref_above")


def decided(drift_mv=0.05, xa=0.002, xb=1.08):
    found = {}
    for name, _, _, expected in channel.CASES:
        level = -12e-3 if expected else 18e-3
        found.update({name + "_decision": float(expected), name + "_xa": xa, name + "_xb": xb,
                      name + "_start": level - drift_mv * 1e-3, name + "_late": level})
    return found


def test_drift_is_read_from_the_first_to_the_last_samples():
    assert channel.drift_mv(decided(0.05), "att15") == pytest.approx(0.05)
    assert channel.drift_mv(decided(-0.15), "att15") == pytest.approx(-0.15)


def test_checked_cases_pass_and_count_no_wrong_decision():
    found = decided()
    channel.checked(found, 1.08)
    assert channel.wrong_decisions(found) == 0
    found["ref_below_decision"] = 1.0
    assert channel.wrong_decisions(found) == 1


@pytest.mark.parametrize("drift", [0.25, -0.25])
def test_an_output_that_drifts_fails(drift):
    with pytest.raises(ngspice.SimulationError, match="moved"):
        channel.checked(decided(drift), 1.08)


def test_an_undecided_latch_or_a_garbled_decision_fails():
    with pytest.raises(ngspice.SimulationError, match="had not decided"):
        channel.checked(decided(xa=1.08, xb=1.08), 1.08)
    found = decided()
    found["rf_off_decision"] = 0.5
    with pytest.raises(ngspice.SimulationError):
        channel.wrong_decisions(found)
    found["rf_off_decision"] = 0.0
    del found["att15_decision"]
    with pytest.raises(KeyError):
        channel.wrong_decisions(found)


def test_the_check_deck_forces_each_carried_case_and_clears_the_rest():
    text = channel.check_control(1.08, 70, {"ref_above": (0.97e-6, 0.016e-6), "ref_below": (0.06e-6, 0.0),
                                            "att15": (0.04e-6, 0.0)})
    # a carried case drops its sinks in the carrier window and holds them for its decision
    assert text.count("alter @iforce_p[pwl]") == len(channel.CASES) + len(channel.carried_cases())
    assert "alter @iforce_p[pwl] = [ 0 9.7e-07 1p 0 ]" in text
    assert "alter @iforce_p[pwl] = [ 0 9.7e-07 1 9.7e-07 ]" in text
    assert "alter @iforce_n[pwl] = [ 0 1.6e-08 1 1.6e-08 ]" in text
    assert "alter @iforce_p[pwl] = [ 0 0 1p 0 ]" in text
    assert text.count("tran 3p %gn 0 3p" % channel.CHECK_NS) == len(channel.carried_cases())
    assert text.count("tran 100p %gn 0 100p" % (channel.DECISION_EDGE_NS + channel.READ_NS)) == len(channel.carried_cases())
