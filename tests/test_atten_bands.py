import math

import numpy as np
import pytest

from benches import atten_sp
from diecal import sparams
from diecal.states import STATES, control_words

FREQUENCY = np.linspace(55e9, 66e9, 45)


def network(loss_db, name="state"):
    loss_db = np.broadcast_to(np.asarray(loss_db, dtype=float), FREQUENCY.shape)
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss_db / 20) * np.exp(-0.5j)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    return sparams.network_from_arrays(FREQUENCY, s, name)


def channel(step_db=1.0, insertion_db=12.5, isolation=70.0):
    networks = {str(k): network(insertion_db + step_db * k, str(k)) for k in range(16)}
    networks["off"] = network(isolation, "off")
    return networks


def settings(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* %s\n" % name)
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "vdd": 1.2}


# coils at 60 GHz

def test_henries():
    assert atten_sp.henries("70p") == pytest.approx(70e-12)
    assert atten_sp.henries("0.2n") == pytest.approx(200e-12)
    with pytest.raises(ValueError):
        atten_sp.henries("70x")
    with pytest.raises(ValueError):
        atten_sp.henries("")


def test_coil_top_up_gives_q_of_15_at_60_ghz():
    # 100 pH: 2 pi 36 GHz 100 pH / 15 = 1.508 ohm on top of the coil's own 1.005 ohm
    assert atten_sp.coil_top_up("100p") == pytest.approx(1.50796, rel=1e-4)
    own = 2 * math.pi * 24e9 * 100e-12 / 15
    reactance = 2 * math.pi * 60e9 * 100e-12
    assert reactance / (own + atten_sp.coil_top_up("100p")) == pytest.approx(15)


# figures of the 60 GHz band

def test_sixty_ghz_band_figures():
    band = atten_sp.BANDS["60"]
    networks = channel(step_db=1.1, insertion_db=12.5, isolation=70.0)
    error, _ = sparams.rms_error_db(networks, band["band_hz"])
    assert error == pytest.approx(0.1 * math.sqrt(77.5), rel=1e-6)
    assert sparams.insertion_loss_db(networks, band["at_hz"]) == pytest.approx(12.5, abs=1e-9)
    assert sparams.isolation_db(networks, band["at_hz"]) == pytest.approx(70.0, abs=1e-9)


def test_sixty_ghz_band_edges():
    # steps 20 % long above 64 GHz only, so the band's worst is the 0.1 dB tilt at 64 GHz
    band = atten_sp.BANDS["60"]
    tilt = np.where(FREQUENCY > 64e9, 0.2, np.where(FREQUENCY == 64e9, 0.1, 0.0))
    networks = {str(k): network(12.5 + (1 + tilt) * k, str(k)) for k in range(16)}
    error, frequency = sparams.rms_error_db(networks, band["band_hz"])
    assert frequency == 64e9
    assert error == pytest.approx(0.1 * math.sqrt(77.5), rel=1e-6)


def test_sixty_ghz_gain_is_caught():
    error, _ = sparams.rms_error_db(channel(step_db=-1.0), atten_sp.BANDS["60"]["band_hz"])
    assert error == pytest.approx(2 * math.sqrt(77.5), rel=1e-6)


def test_sixty_ghz_figures_fail_on_the_24_ghz_grid():
    grid = np.linspace(20e9, 28e9, 33)
    s = np.zeros((len(grid), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.25
    networks = {state: sparams.network_from_arrays(grid, s, state) for state in STATES}
    with pytest.raises(ValueError, match="no frequency point"):
        sparams.rms_error_db(networks, atten_sp.BANDS["60"]["band_hz"])
    with pytest.raises(ValueError, match="outside"):
        sparams.insertion_loss_db(networks, atten_sp.BANDS["60"]["at_hz"])


# decks

def test_24_ghz_deck_as_before(tmp_path):
    given = settings(tmp_path)
    words = control_words()
    before = atten_sp.DECK.format(
        includes=atten_sp.ngspice.include_lines(given),
        lin=atten_sp.LIN,
        lout=atten_sp.LOUT,
        vdd=1.2,
        controls=atten_sp.control_sources(words[STATES[0]], 1.2),
        runs="\n".join(atten_sp.state_run(state, words[state], 1.2) for state in STATES),
    )
    assert atten_sp.deck_text(atten_sp.BANDS["24"], given, words) == before


def test_60_ghz_deck(tmp_path):
    deck = atten_sp.deck_text(atten_sp.BANDS["60"], settings(tmp_path), control_words())
    assert " atten60\n" in deck
    assert "sp lin 45 5.5e+10 6.6e+10" in deck
    assert "ac lin 45 5.5e+10 6.6e+10" in deck
    assert "Rlin lin_r a_in %.4g" % atten_sp.coil_top_up(atten_sp.LIN_60) in deck
    # the front end's own step-up, and its termination copied onto the measuring node
    assert "\nXCstep a_out term cap_cmim " in deck
    assert "\nVport2 term 0 " in deck
    assert "\nXz_Rterm zterm 0 0 rppd " in deck and "Xdet zterm " in deck
    assert "Xdet term " not in deck and " lout" not in deck.lower()


# the front end's lines in a bench

def test_front_end_lines_renamed(tmp_path):
    netlist = tmp_path / "afe.sp"
    netlist.write_text("Xlterm TERM LTERM_R coil l=60p ; tunes the gate\nRlterm LTERM_R VSS 0.90\n"
                       "XRterm TERM VSS VSS rppd w=1u l=3.62u b=0\n")
    nodes = {"TERM": "zterm", "VSS": "0"}
    text = atten_sp.front_end_lines(("Xlterm", "Rlterm", "XRterm"), nodes, netlist, prefix="z_")
    assert text.splitlines() == ["Xz_lterm zterm z_lterm_r coil l=60p", "Rz_lterm z_lterm_r 0 0.90",
                                 "Xz_Rterm zterm 0 0 rppd w=1u l=3.62u b=0"]
    with pytest.raises(ValueError):
        atten_sp.front_end_lines(("Xlout",), nodes, netlist)


def test_front_end_holds_the_named_parts():
    for name in atten_sp.STEP_UP_60 + atten_sp.TERMINATION_60:
        assert atten_sp.afe.instance_words(name, atten_sp.AFE_60)


# into the termination

def thru(points=3):
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1.0
    return sparams.network_from_arrays(np.linspace(59e9, 61e9, points), s, "thru")


def test_a_matched_termination_takes_all_the_power():
    network = atten_sp.terminated(thru(), np.full(3, 1 / 50))
    assert np.allclose(network.s[:, 1, 0], 1.0) and np.allclose(network.s[:, 0, 0], 0.0)


@pytest.mark.parametrize("ohms", [200.0, 12.5])
def test_a_mismatched_termination_reflects_the_rest(ohms):
    # 200 ohm and 12.5 ohm both reflect 0.6 of the wave, so 0.64 of the power arrives
    network = atten_sp.terminated(thru(), np.full(3, 1 / ohms))
    assert np.allclose(abs(network.s[:, 1, 0]) ** 2, 0.64)
    assert np.allclose(network.s[:, 0, 0], 0.6 if ohms > 50 else -0.6)


def test_a_termination_with_capacitance_counts_only_its_conductance():
    # 50 ohm with +j50 ohm of susceptance: half the power reaches the conductance
    network = atten_sp.terminated(thru(), np.full(3, (1 + 1j) / 50))
    assert np.allclose(abs(network.s[:, 1, 0]) ** 2, 0.8)
    assert np.allclose(abs(network.s[:, 0, 0]) ** 2, 0.2)


def test_a_termination_without_conductance_or_points_fails():
    with pytest.raises(ValueError, match="conductance"):
        atten_sp.terminated(thru(), np.full(3, -1 / 50))
    with pytest.raises(ValueError, match="admittance points"):
        atten_sp.terminated(thru(), np.full(2, 1 / 50))


def test_termination_file(tmp_path):
    grid = np.linspace(55e9, 66e9, 45)
    rows = np.column_stack([grid, np.full(45, 5e-3), np.full(45, 35e-3), np.full(45, 0.92), np.zeros(45)])
    path = tmp_path / "termination.txt"
    np.savetxt(path, rows)
    admittance, share = atten_sp.read_termination(path, grid)
    assert np.allclose(admittance, 5e-3 + 35e-3j) and np.allclose(share, 0.92)
    with pytest.raises(ValueError, match="sp grid"):
        atten_sp.read_termination(path, grid[:-1])
    path.write_text("55e9 garbled\n")
    with pytest.raises(ValueError):
        atten_sp.read_termination(path, grid)
    with pytest.raises(FileNotFoundError):
        atten_sp.read_termination(tmp_path / "none.txt", grid)


def test_unknown_band_fails():
    with pytest.raises(SystemExit):
        atten_sp.main(["--band", "77"])


def test_missing_header_fails(tmp_path):
    given = settings(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(atten_sp.ngspice.SimulationError, match="missing"):
        atten_sp.deck_text(atten_sp.BANDS["60"], given, control_words())
