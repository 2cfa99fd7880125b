"""The 60 GHz model: a step-up termination on known two-ports, and the bench's reading of the front end."""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from benches import model as bench
from model import diecal_model as model

CASES = Path(__file__).parent / "cases" / "afe60"
FREQUENCIES = [57e9, 60e9, 64e9]


def network(s11, s21, s22):
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, z0=50)


def transformer(turns):
    """An ideal 1:n transformer between two 50 ohm ports."""
    square = turns ** 2
    return network(-(square - 1) / (square + 1), 2 * turns / (square + 1), (square - 1) / (square + 1))


def square_law(k=10.0, span=0.3, points=41):
    gate = np.linspace(-span, span, points)
    return model.Detector(tuple(gate), tuple(1.0 - k * gate ** 2), 0.0, 1.0)


# step-up termination

def test_a_one_to_two_transformer_into_200_ohm_doubles_the_voltage():
    # matched through: 10 V a root watt; 1:2 into 200 ohm: the whole open-circuit 20 V
    assert model.termination_gain(transformer(1.0), 50.0, 60e9) == pytest.approx(10.0, rel=1e-9)
    assert model.termination_gain(transformer(2.0), 200.0, 60e9) == pytest.approx(20.0, rel=1e-9)
    # the same transformer into 50 ohm: 12.5 ohm at its input, 4 V on the primary, 8 V out
    assert model.termination_gain(transformer(2.0), 50.0, 60e9) == pytest.approx(8.0, rel=1e-9)


def test_the_step_up_lowers_the_trip_by_its_voltage_gain():
    detector = square_law()
    plain = model.trip_at_frequency_dbm(detector, transformer(1.0), 50.0, 0.9, 0.02, 60e9)
    stepped = model.trip_at_frequency_dbm(detector, transformer(2.0), 200.0, 0.9, 0.02, 60e9)
    assert plain - stepped == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_the_60_ghz_carrier_must_lie_on_the_grid():
    with pytest.raises(ValueError):
        model.termination_gain(transformer(2.0), 200.0, 24e9)


# the front end's RF path

def test_the_rf_path_drops_only_the_termination():
    text, net = bench.rf_path((CASES / "stepup_afe60.sp").read_text())
    assert net == "term"
    assert "XRterm" not in text
    assert text.count(".subckt %s RFIN" % bench.PATH_60) == 1 and ".ends %s" % bench.PATH_60 in text
    for instance in ("Xlout", "XCstep", "Xlstep", "Xdet", "Xdac"):
        assert "\n%s " % instance in text
    # the continued port line is read whole
    assert "OFF D0 D1" in text


def test_the_first_cut_front_end_has_its_detector_on_the_termination():
    text, net = bench.rf_path(bench.AFE_60_FILE.read_text())
    assert net == "term" and "\nXdet TERM " in text


@pytest.mark.parametrize("change", [
    ("XRterm TERM", "XRterm OTHER"),
    ("XRterm TERM VSS VSS rppd w=2u l=4u b=0\n", ""),
    (".ends diecal_afe60", "* no end"),
    ("diecal_afe60 RFIN", "diecal_afe RFIN"),
])
def test_a_front_end_without_its_termination_on_the_detector_fails(change):
    text = (CASES / "stepup_afe60.sp").read_text().replace(*change)
    with pytest.raises(ValueError):
        bench.rf_path(text)


def test_a_front_end_defined_twice_fails():
    text = (CASES / "stepup_afe60.sp").read_text()
    with pytest.raises(ValueError):
        bench.rf_path(text + text)


def settings(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* %s\n" % name)
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "vdd": 1.2}


def test_the_60_ghz_rf_deck(tmp_path):
    deck = bench.rf_deck_60(settings(tmp_path), 85.0, "run")
    assert "Vport2 xpath.term 0 dc 0 ac 1 portnum 2 z0 50" in deck
    assert deck.count("sp lin 8 5.7e+10 6.4e+10") == 1
    assert "wrdata sp_run_0.txt S_1_1 S_2_1 S_1_2 S_2_2" in deck
    assert "option temp=85" in deck
    assert "Xzterm zterm 0 0 %s\n" % bench.afe.termination_parameters(bench.AFE_60_FILE) in deck
    assert "let gate_transfer = mag(v(xpath.xdet.gp)/v(xpath.term))" in deck
    # the reference state's word: series path on, off switch open
    assert "Vser ser 0 dc 1.2" in deck and "Voff off 0 dc 0" in deck
    deck = bench.rf_deck_60(settings(tmp_path), 85.0, "run", states=("0", "off"))
    assert deck.count("sp lin 8 5.7e+10 6.4e+10") == 2 and "alter voff dc = 1.2" in deck


def test_the_levels_deck_runs_on_the_60_ghz_front_end_without_the_noise(tmp_path):
    given = settings(tmp_path)
    deck = bench.levels_deck(given, 27.0, "60")
    assert str(bench.AFE_60_FILE) in deck and " diecal_afe60\n" in deck
    assert str(bench.afe.AFE_FILE) not in deck
    assert "noise v(" not in deck and "dc iinj" in deck
    assert "noise v(" in bench.levels_deck(given, 27.0)


def test_an_unknown_band_fails():
    with pytest.raises(SystemExit):
        bench.main(["--band", "77"])
