"""The channel bench's band option: the 24 GHz decks as they were, and the 60 GHz band's own parts."""

import math
from pathlib import Path

import pytest

from benches import channel
from diecal import afe

CASES = Path(__file__).parent / "cases" / "channel24"
PROBES = {"detector": [("@n.xafe.xdet.x2.nsg13_lv_nmos[ids]", -1), ("@n.xafe.xdet.x3.nsg13_lv_nmos[ids]", 1)],
          "replica": [("@n.xafe.xdet.x0.nsg13_lv_nmos[ids]", -1)]}
FORCING = {"ref_above": (0.97e-6, 0.016e-6), "ref_below": (0.06e-6, 0.0), "att15": (0.04e-6, 0.0)}


# 24 GHz control text as the bench writes it, pinned so that a change made for another band shows

def test_24_ghz_search_as_before():
    assert channel.search_control(1.2, PROBES) == (CASES / "search_control.txt").read_text()


def test_24_ghz_check_as_before():
    assert channel.check_control(1.2, 70, FORCING) == (CASES / "check_control.txt").read_text()


def test_24_ghz_testbench_as_before():
    assert afe.testbench(1.2) == (CASES / "testbench.txt").read_text()
    assert afe.testbench(1.2, afe.band("24")) == (CASES / "testbench.txt").read_text()


# 60 GHz band

def test_60_ghz_windows_use_the_band_source_and_step():
    band = afe.band("60")
    source = " %g ]" % band.source_hz
    text = channel.search_control(1.2, PROBES, channel.band_cases(band, "tt"), band, full=True)
    assert text.count(source) == 8
    assert text.count("tran 2p 3n 0 2p") == 4 and "from=1n to=3n" in text
    assert "2.4e+10" not in text and "tran 3p" not in text
    # the search stops each decision at the watch, before its first clocked run
    assert text.index("stop when v(watch_late)") < text.index("alter @vclk[pwl]")
    text = channel.check_control(1.2, 70, FORCING, channel.band_cases(band, "ss_hot"), band)
    # each carried case: a carrier window at the band's step, then the decision at 100 ps steps
    assert text.count("tran 2p %gn 0 2p" % channel.CHECK_NS) == 2
    assert text.count("tran 100p %gn 0 100p" % (channel.DECISION_EDGE_NS + channel.READ_NS)) == 2
    assert text.count(source) == 4 and "2.4e+10" not in text


def test_the_60_ghz_source_is_prewarped_to_the_step():
    # tan(pi f h) / (pi h) of the source frequency is the carrier the circuit answers
    band = afe.band("60")
    step = band.rf_step_ps * 1e-12
    assert math.tan(math.pi * band.source_hz * step) / (math.pi * step) == pytest.approx(60e9, rel=1e-9)
    assert 57e9 < band.source_hz < 58e9
    assert afe.band("24").source_hz == 24e9


def test_60_ghz_testbench_holds_its_front_end():
    band = afe.band("60")
    text = afe.testbench(1.2, band)
    assert " diecal_afe60\n" in text and "sin(0 0 %g)" % band.source_hz in text
    assert band.file.name == "diecal_afe60.sp"


def test_60_ghz_cases_by_corner():
    band = afe.band("60")
    assert [case[0] for case in channel.band_cases(band, "tt")] == ["rf_off", "ref_above", "ref_below", "att15"]
    for corner in ("ss_cold", "ss_hot", "ff_cold"):
        cases = channel.band_cases(band, corner)
        assert [case[0] for case in cases] == ["ref_above", "ref_below"]
        assert sorted(case[3] for case in cases) == [0, 1]
    assert channel.band_cases(afe.band("24"), "ss_hot") == channel.CASES


def test_unknown_band_fails():
    with pytest.raises(ValueError):
        afe.band("77")
    with pytest.raises(SystemExit):
        channel.main(["--band", "77"])


def test_wrong_decisions_count_only_the_cases_run():
    band = afe.band("60")
    cases = channel.band_cases(band, "ff_cold")
    found = {"ref_above_decision": 1.0, "ref_below_decision": 1.0}
    assert channel.wrong_decisions(found, cases) == 1
    with pytest.raises(KeyError):
        channel.wrong_decisions(found)


# detector output at 0 dBm

def test_detector_output_is_the_fall_of_outp_less_outn():
    found = {"quiet_vdiff": 0.004, "full_vdiff": -0.5, "held_vdiff": -0.030}
    assert channel.detector_out_mv(found) == pytest.approx(34.0)
    found.update(quiet_vdiff=-0.030, held_vdiff=0.004)
    assert channel.detector_out_mv(found) == pytest.approx(-34.0)
    with pytest.raises(KeyError):
        channel.detector_out_mv({"quiet_vdiff": 0.004, "full_vdiff": -0.030})


def test_detector_control_forces_the_full_steps_after_a_quiet_point():
    band = afe.band("60")
    text = channel.detector_control(1.2, (2.5e-6, 0.1e-6), PROBES, band)
    quiet, full = text.index("alter @iforce_p[pwl] = [ 0 0 1p 0 ]"), text.index("alter @iforce_p[pwl] = [ 0 2.5e-06 1p 0 ]")
    assert quiet < text.index("let vdiff_quiet") < full < text.index("let vdiff_at")
    assert text.count("\nop\n") == 2
    # the window from the forced point reads the steps there, at the band's step
    window = text.index("tran 2p 3n 0 2p")
    assert window > text.index("let vdiff_at") and "held_detector0_mean" in text[window:]
    text = channel.held_control(1.2, (2.2e-6, 0.1e-6))
    assert "alter @iforce_p[pwl] = [ 0 2.2e-06 1p 0 ]" in text and "held_vdiff" in text and "tran" not in text
