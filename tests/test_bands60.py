"""The trip, off-state and model benches at 60 GHz, and their 24 GHz decks as they were before the bands."""

import math
from pathlib import Path

import pytest

from benches import channel, model, offstate, trip
from diecal import afe
from diecal import offstate as measures

CASES = Path(__file__).parent / "cases"
DECKS = CASES / "decks24"
ROOT = Path(__file__).resolve().parent.parent
PROBES = {"detector": [("@n.xafe.xdet.x2.nsg13_lv_nmos[ids]", -1), ("@n.xafe.xdet.x3.nsg13_lv_nmos[ids]", 1)],
          "replica": [("@n.xafe.xdet.x0.nsg13_lv_nmos[ids]", -1)]}
BRACKET = [-16.3, -13.3]
STEPS = [(0.5e-6, 0.01e-6), (1.0e-6, 0.02e-6)]


def confirmations():
    return [(name, -14.8 + offset, trip.steps_at(-14.8 + offset, BRACKET, STEPS)) for name, offset, _ in trip.CONFIRMS]


def vectors(band):
    netlist = (ROOT / "circuits" / ("%s.sp" % offstate.ATTENUATORS[band.name])).read_text()
    ports, terminals = measures.switch_terminals(netlist, offstate.ATTENUATORS[band.name])
    return offstate.node_vectors(ports, terminals, offstate.port_nets(band))


# 24 GHz decks

def test_24_ghz_trip_controls_as_before():
    assert trip.search_control(1.2, PROBES, BRACKET) == (DECKS / "trip_search_control.txt").read_text()
    assert trip.levels_control(1.2, 70, STEPS) == (DECKS / "trip_levels_control.txt").read_text()
    assert trip.confirm_control(1.2, 70, confirmations()) == (DECKS / "trip_confirm_control.txt").read_text()
    assert trip.titles(afe.band("24"))["search"] == ("trip, search and predicting windows", "trip_search")
    assert trip.titles(afe.band("24"))["confirm"] == ("trip, confirmations", "trip_confirm")


def test_24_ghz_offstate_control_as_before():
    text = offstate.control(1.08, afe.source_amplitude(3.0), vectors(afe.band("24")), PROBES, "joined_")
    assert text == (DECKS / "offstate_control.txt").read_text()


def plain_settings(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* %s\n" % name)
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "vdd": 1.08}


def test_24_ghz_model_decks_as_before(tmp_path):
    settings = plain_settings(tmp_path)

    def plain(text):
        return text.replace(str(tmp_path), "RUN").replace(str(ROOT), "ROOT")
    assert plain(model.rf_deck(settings, 85.0, "run")) == (DECKS / "model_rf.sp").read_text()
    assert plain(model.levels_deck(settings, 85.0)) == (DECKS / "model_levels.sp").read_text()


# 60 GHz trip

def test_60_ghz_trip_windows_use_the_band_source_and_step():
    band = afe.band("60")
    stop_ns = channel.PREDICT_NS
    text = trip.search_control(1.2, PROBES, BRACKET, band)
    assert text.count("tran %gp %gn 0 %gp" % (band.rf_step_ps, stop_ns, band.rf_step_ps)) == 2
    assert text.count(" %g ]" % band.source_hz) == 4
    assert "2.4e+10" not in text and "tran 3p" not in text
    text = trip.confirm_control(1.2, 70, confirmations(), band)
    assert text.count("tran %gp %gn 0 %gp" % (band.rf_step_ps, channel.CHECK_NS, band.rf_step_ps)) == 2
    assert text.count("tran 100p %gn 0 100p" % (channel.DECISION_EDGE_NS + channel.READ_NS)) == 2
    assert "2.4e+10" not in text
    assert trip.titles(band)["levels"] == ("trip at 60 GHz, settled levels", "trip60_levels")
    # search decisions stop on the latch in both bands, before the first clocked run
    for text in (trip.search_control(1.2, PROBES, BRACKET, band), trip.search_control(1.2, PROBES, BRACKET)):
        assert text.index("stop when v(watch_late)") < text.index("alter @vclk[pwl]")


def test_unknown_trip_band_fails():
    with pytest.raises(SystemExit):
        trip.main(["--band", "77"])


# 60 GHz off state

def test_attenuator_ports_come_from_each_front_end():
    assert offstate.port_nets(afe.band("24")) == {"rfin": "xafe.a_in", "rfout": "xafe.a_out", "vss": "0"}
    assert offstate.port_nets(afe.band("60")) == {"rfin": "xafe.a_in", "rfout": "xafe.a_out", "vss": "0"}


def test_a_front_end_without_one_attenuator_fails(tmp_path):
    text = (CASES / "afe60" / "stepup_afe60.sp").read_text()
    path = tmp_path / "afe60.sp"
    path.write_text(text.replace(" atten60\n", " atten\n"))
    band = afe.Band("60", path, "diecal_afe60", 60e9, 1.2)
    with pytest.raises(ValueError):
        offstate.port_nets(band)
    path.write_text(text.replace("Xlout", "Xatten2 A_OUT X SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF VSS atten60\nXlout"))
    with pytest.raises(ValueError):
        offstate.port_nets(band)
    path.write_text(text)
    assert offstate.port_nets(band)["rfout"] == "xafe.a_out"


def test_60_ghz_offstate_steps_16_points_a_period_with_a_prewarped_source():
    band = afe.band("60")
    text = offstate.control(1.08, afe.source_amplitude(3.0), vectors(band), PROBES, "schematic_", band)
    step_ps = 1e12 / 60e9 / 16
    assert text.count("tran %.6gp 6n 0 %.6gp" % (step_ps, step_ps)) == 2
    # tan(pi f h) / (pi h) of the source is the carrier: atan(pi / 16) / (pi / 16) of 60 GHz
    source_hz = offstate.stepping(band)[1]
    assert source_hz == pytest.approx(60e9 * math.atan(math.pi / 16) / (math.pi / 16), rel=1e-12)
    assert source_hz == pytest.approx(59.2463e9, rel=1e-5)
    assert "alter @vrf[sin] = [ 0 0.893367 %g ]" % source_hz in text
    assert "xafe.xatten.gt1a" in text and "xafe.a_in" in text
    assert offstate.stepping(afe.band("24")) == (pytest.approx(1e12 / 24e9 / 16), 24e9)


def test_unknown_offstate_band_fails():
    with pytest.raises(SystemExit):
        offstate.main(["--band", "77"])
