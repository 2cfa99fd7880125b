"""The bench's trim search and state holding, run in ngspice on a behavioural front end."""

import math
from pathlib import Path

import pytest

from diecal import afe, ngspice

CASES = Path(__file__).parent / "cases"
STEP_MV = 0.75


def run_search(tmp_path, offset_mv):
    vdd = 1.2
    deck = ("search on the behavioural front end\n"
            '.include "%s"\n' % (CASES / "toy_afe.sp")
            + ".param toy_offset=%gm\n" % offset_mv
            + afe.testbench(vdd)
            + ".control\n" + afe.prelude() + afe.trim_search(vdd, refine=True)
            + 'echo "trim_code = $&trim_code"\necho "offset_halfsteps = $&offset_halfsteps"\n'
            + ".endc\n.end\n")
    found = ngspice.figures(ngspice.run(deck, tmp_path, "search"))
    return ngspice.require(found, ["trim_code", "offset_halfsteps"])


@pytest.mark.parametrize("offset_mv", [10.1, -7.3, 0.2, -0.2, 0.5, -0.5, 30.0])
def test_search_rounds_to_nearest_code(tmp_path, offset_mv):
    result = run_search(tmp_path, offset_mv)
    assert result["trim_code"] == 64 + math.floor(offset_mv / STEP_MV + 0.5)
    residual = offset_mv - (result["trim_code"] - 64) * STEP_MV
    assert abs(residual) <= STEP_MV / 2
    # the refining decision places the offset in the correct half step
    assert abs(result["offset_halfsteps"] * STEP_MV / 2 - offset_mv) <= STEP_MV / 4 + 1e-9


def test_search_saturates_beyond_range(tmp_path):
    assert run_search(tmp_path, 60.0)["trim_code"] == 127
    assert run_search(tmp_path, -60.0)["trim_code"] == 0


def test_source_amplitude():
    # 0 dBm available from 50 ohm is 0.632 V peak open circuit
    assert afe.source_amplitude(0.0) == pytest.approx(0.6325, rel=1e-3)
    assert afe.source_amplitude(-20.0) == pytest.approx(0.06325, rel=1e-3)
    with pytest.raises(ValueError):
        afe.source_amplitude(float("nan"))


def test_hold_inverts_through_kit_inverter():
    assert afe.hold("SER", 1, 1.2).strip() == "alter vh_ser dc = 0.0000"
    assert afe.hold("SER", 0, 1.2).strip() == "alter vh_ser dc = 1.2000"
    with pytest.raises(ValueError):
        afe.hold("SER", 2, 1.2)


def toy_deck(control, offset_mv=0.0, ramp=0.0):
    vdd = 1.2
    return ("bench code on the behavioural front end\n"
            '.include "%s"\n' % (CASES / "toy_afe.sp")
            + ".param toy_offset=%gm toy_ramp=%g\n" % (offset_mv, ramp)
            + afe.testbench(vdd) + ".control\n" + afe.prelude() + control + ".endc\n.end\n")


def toy_steps(dbm, state=0):
    """Sink currents that hold the toy's output where its carrier puts it: its square-law drop
    alpha A^2 / 2 (A^2 = 8 * 50 * P) across the 1 kOhm behind OUTP."""
    drop = 3.1623 * 8 * 50 * 1e-3 * 10 ** (dbm / 10) / 2 * 10 ** (-state / 10)
    return (drop / 1e3, 0.0)


def test_trip_confirmed_on_known_trip(tmp_path):
    import benches.trip as trip
    # the toy trips at -15 dBm; the comparator decides on the output that the sinks hold
    cases = [(name, -15.0 + offset, toy_steps(-15.0 + offset)) for name, offset, _ in trip.CONFIRMS]
    deck = toy_deck(trip.confirm_control(1.2, 64, cases), offset_mv=0.0)
    deck = deck.replace(".control\n", trip.FORCING + afe.DECISION_WATCH + ".control\n")
    found = ngspice.figures(ngspice.run(deck, tmp_path, "confirm"))
    assert found["below_decision"] == 0 and found["above_decision"] == 1
    assert found["below_late"] > found["above_late"]


def test_trip_interpolated_in_milliwatts():
    import benches.trip as trip
    # OUTP - OUTN = 30 mV - 20 mV/mW x P with the turnover at 2 mV trips at 1.4 mW, +1.461 dBm
    bracket = (0.0, 3.0)
    levels = [0.030 - 0.020 * 10 ** (dbm / 10) for dbm in bracket]
    assert trip.trip_dbm(levels, 0.002, bracket) == pytest.approx(10 * math.log10(1.4), abs=1e-9)
    # a turnover twice as far from the quiet level trips 3 dB higher, not lower
    assert trip.trip_dbm(levels, -0.026, bracket) == pytest.approx(10 * math.log10(2.8), abs=1e-9)


def test_trip_interpolation_rejects_a_rising_difference():
    import benches.trip as trip
    with pytest.raises(ValueError):
        trip.trip_dbm([0.010, 0.020], 0.0, (-16.5, -13.5))
    with pytest.raises(ValueError):
        trip.trip_dbm([0.020, 0.020], 0.0, (-16.5, -13.5))


def test_trip_steps_interpolated_in_milliwatts():
    import benches.trip as trip
    steps = [(1e-6, 2e-8), (3e-6, 6e-8)]
    # 1 mW and 3 mW at the bracket ends: 2 mW lies half way, 4 mW beyond the upper end
    bracket = (0.0, 10 * math.log10(3.0))
    assert trip.steps_at(10 * math.log10(2.0), bracket, steps) == pytest.approx((2e-6, 4e-8))
    assert trip.steps_at(10 * math.log10(4.0), bracket, steps) == pytest.approx((4e-6, 8e-8))


def test_settled_level_of_one_pole():
    for start, final in ((0.0, 0.02), (0.05, -0.01)):
        levels = [final + (start - final) * math.exp(-t / 30.0) for t in (35, 55, 75)]
        assert afe.settled(*levels) == pytest.approx(final, abs=1e-9)
        # the short windows' samples, early in a 73 ns settling
        levels = [final + (start - final) * math.exp(-t / 73.0) for t in (10, 27.5, 45)]
        assert afe.settled(*levels) == pytest.approx(final, abs=1e-9)
    assert afe.settled(0.01, 0.01, 0.01) == 0.01
    assert afe.settled(0.03, 0.02, 0.02) == pytest.approx(0.02, abs=1e-12)
    with pytest.raises(ValueError):
        afe.settled(0.0, 0.02, 0.01)
    with pytest.raises(ValueError):
        afe.settled(0.0, float("nan"), 0.01)


def test_samples_placed_before_the_edge(tmp_path):
    # OUTP falls 1 mV a nanosecond from 1.1 V + 24 mV at code 0, so each 5 ns average
    # reads the level at the middle of its span
    control = afe.clocked_run(45.0, 1.2, 100, spacing_ns=17.5, decide=False)
    control += "".join('echo "%s = $&diff_%s"\n' % (name, name) for name in ("early", "middle", "late"))
    found = ngspice.figures(ngspice.run(toy_deck(control, ramp=1e6), tmp_path, "samples"))
    assert found["early"] == pytest.approx(0.048 - 0.0075, abs=1e-4)
    assert found["middle"] == pytest.approx(0.048 - 0.025, abs=1e-4)
    assert found["late"] == pytest.approx(0.048 - 0.0425, abs=1e-4)


def test_windows_without_a_decision_stop_at_the_edge():
    text = afe.rf_window(-15.0, 45.0, 1.2, 17.5, decide=False)
    assert "tran 3p 45n 0 3p" in text and "decision" not in text
    text = afe.rf_window(-15.0, 45.0, 1.2, 17.5)
    assert "tran 3p %gn 0 3p" % (45.0 + afe.CARRIER_READ_NS) in text and "let decision" in text
    for spacing in (25.0, 4.0):
        with pytest.raises(ValueError):
            afe.rf_window(-15.0, 45.0, 1.2, spacing)


def test_channel_cases_on_known_trip(tmp_path):
    import benches.channel as channel
    # the toy's carrier window starts from the forced level and its 1 ns filter then shows as drift
    forcing = {name: toy_steps(dbm, int(state)) for name, state, dbm, _ in channel.carried_cases()}
    deck = toy_deck(channel.check_control(1.2, 58, forcing), offset_mv=-4.1)
    deck = deck.replace(".control\n", channel.FORCING + afe.DECISION_WATCH + ".control\n")
    found = ngspice.figures(ngspice.run(deck, tmp_path, "channel"))
    with pytest.raises(ngspice.SimulationError, match="ref_above moved"):
        channel.checked(found, 1.2)
    assert abs(channel.drift_mv(found, "rf_off")) < 1e-6
    assert channel.wrong_decisions(found) == 0
    assert found["ref_above_decision"] == 1 and found["att15_decision"] == 0
    # trim at 58 leaves +0.4 mV, the threshold leg 20 mV, -9 dBm drops 20 mV * 10^0.6
    assert channel.margin_mv(0, found["rf_off_late"], 0.0) == pytest.approx(20.4, abs=0.05)
    assert channel.margin_mv(1, found["ref_above_late"], 0.0) == pytest.approx(20 * 10 ** 0.6 - 20.4, abs=0.3)
    # a wrong expectation is counted
    found["ref_below_decision"] = 1.0
    assert channel.wrong_decisions(found) == 1


def test_detector_bench_windows_at_0_dbm_from_code_64():
    import benches.detector as detector
    probes = {"detector": [("@n.xafe.xdet.x2.nsg13_lv_nmos[ids]", -1)], "replica": [("@n.xafe.xdet.x0.nsg13_lv_nmos[ids]", -1)]}
    text = detector.predicting_control(1.2, probes)
    assert "let trial = 64" in text and "alter vh_att0 dc = 1.2000" in text
    assert "alter @vrf[sin] = [ 0 %.6g 2.4e+10 ]" % afe.source_amplitude(0.0) in text
    assert "save @n.xafe.xdet.x2.nsg13_lv_nmos[ids] @n.xafe.xdet.x0.nsg13_lv_nmos[ids]" in text


def test_coil_value_read_from_front_end(tmp_path):
    assert afe.coil_value("Xlin") != afe.coil_value("Xlout")
    netlist = tmp_path / "afe.sp"
    netlist.write_text("Xlin a b coil l=240p\nXlout c d coil\n")
    assert afe.coil_value("Xlin", netlist) == "240p"
    with pytest.raises(ValueError):
        afe.coil_value("Xlout", netlist)
    with pytest.raises(ValueError):
        afe.coil_value("Xother", netlist)


def test_check_window_stops_about_3_ns_after_the_decision(tmp_path):
    # the toy's latch splits at the clock edge, 10 ns into a 35 ns run
    control = afe.stop_at_decision()
    control += "alter @vclk[pwl] = [ 0 1.2 10n 1.2 10.05n 0 ]\ntran 100p 35n 0 100p\n"
    control += 'let t_end = time[length(time) - 1]\necho "t_end = $&t_end"\n'
    deck = toy_deck(control).replace(".control\n", afe.DECISION_WATCH + ".control\n")
    found = ngspice.figures(ngspice.run(deck, tmp_path, "stop"))
    assert 12.5e-9 < found["t_end"] < 14e-9
    # without the watch's stop the run goes to its end
    deck = toy_deck(control.replace(afe.stop_at_decision(), "")).replace(".control\n", afe.DECISION_WATCH + ".control\n")
    found = ngspice.figures(ngspice.run(deck, tmp_path, "full"))
    assert found["t_end"] == pytest.approx(35e-9)
