"""Report reading of the logic's flow bench, on report samples with known answers."""

from pathlib import Path

import pytest

from benches import logic_flow
from diecal import flow_reports

CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"


def read(name):
    return (CASES / name).read_text()


def test_known_corner_report():
    setup, hold = flow_reports.worst_slacks(read("slow_corner.log"))
    assert setup == pytest.approx(18.1349, abs=1e-6)
    assert hold == pytest.approx(0.2833, abs=1e-6)
    assert flow_reports.antenna_violations(read("slow_corner.log")) == 0


def test_worst_corner_in_both_orders():
    # the slow corner has the worse setup slack, the fast one the worse hold slack
    slow = flow_reports.worst_slacks(read("slow_corner.log"))
    fast = flow_reports.worst_slacks(read("fast_corner.log"))
    for corners in ([slow, fast], [fast, slow]):
        assert flow_reports.worst(setup for setup, _ in corners) == pytest.approx(18.1349, abs=1e-6)
        assert flow_reports.worst(hold for _, hold in corners) == pytest.approx(0.1190, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_reports.worst_slacks(read("negative_slack.log"))
    assert setup == pytest.approx(-0.25, abs=1e-6)
    assert hold == pytest.approx(-0.0375, abs=1e-6)
    assert flow_reports.worst([setup, 18.1349]) == pytest.approx(-0.25, abs=1e-6)
    assert flow_reports.worst([18.1349, setup]) == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["garbled_slack.log", "cut_short.log", "tool_error.log", "untimed.log",
                                  "no_paths.log"])
def test_unreadable_or_incomplete_timing_report_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(read(name))


def test_no_corner_is_no_pass():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst([])


def test_derate_read_back():
    assert flow_reports.derate_pct(read("derate_written.sdc")) == pytest.approx(5.0, abs=1e-6)
    # 3 % on the nets of data paths binds; the cell check derate is not a delay derate
    assert flow_reports.derate_pct(read("derate_split.sdc")) == pytest.approx(3.0, abs=1e-6)
    # nets left underated
    assert flow_reports.derate_pct(read("derate_cells_only.sdc")) == pytest.approx(0.0, abs=1e-6)
    assert flow_reports.derate_pct("") == pytest.approx(0.0, abs=1e-6)


def test_garbled_derate_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.derate_pct(read("derate_garbled.sdc"))


def test_route_violations_add_drc_and_antennas():
    drc = read("drc_three.rpt")
    assert flow_reports.drc_violations(drc) == 3
    assert flow_reports.drc_violations("") == 0
    logs = [read("slow_corner.log"), read("negative_slack.log")]
    for order in (logs, logs[::-1]):
        assert flow_reports.route_violations(drc, read("drc_three.json"), order) == 5


def test_antenna_pins_are_counted():
    assert flow_reports.antenna_violations(read("negative_slack.log")) == 2
    with pytest.raises(flow_reports.ReportError):
        flow_reports.antenna_violations(read("tool_error.log"))


def test_garbled_route_reports_fail():
    logs = [read("slow_corner.log")]
    with pytest.raises(flow_reports.ReportError):
        flow_reports.drc_violations(read("drc_cut_short.rpt"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations("", read("drc_three.json"), logs)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(read("drc_three.rpt"), "{\"detailedroute__route__net\": 231", logs)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(read("drc_three.rpt"), read("drc_three.json"), [])


def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.stage_files(tmp_path)
