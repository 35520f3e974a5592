# ------------------------------------------------------------------------------
# test_flowreport.py  known answers for the flow's slack and routing figures
# ------------------------------------------------------------------------------

import os
import shutil

import pytest

from nakim import flowreport
from nakim.flowreport import ReportError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folders(tmp_path, slack, route):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(os.path.join(CASES, slack), reports / flowreport.SLACK_REPORT)
    shutil.copy(os.path.join(CASES, route), logs / flowreport.ROUTE_METRICS)
    return str(reports), str(logs)


# --- slack --------------------------------------------------------------------

# In the case, the worst group comes second at slow setup and fast hold, and
# first at slow hold and fast setup.
def test_slack_known_answer():
    worst = flowreport.corner_slacks(case("corner_slack.rpt"))
    assert worst == {
        ("slow", "setup"): pytest.approx(23497.8125, abs=1e-4),
        ("slow", "hold"): pytest.approx(-0.25, abs=1e-4),
        ("fast", "setup"): pytest.approx(12.5, abs=1e-4),
        ("fast", "hold"): pytest.approx(0.1310, abs=1e-4),
    }


def test_worst_slack_in_both_orders():
    rows = ["Group      Slack", "----------", "asynchronous   0.8000", "clk   0.4000"]
    for order in (rows, rows[:2] + rows[:1:-1]):
        text = "\n".join(
            line
            for corner in flowreport.CORNERS
            for check in flowreport.CHECKS
            for line in [f"corner {corner} {check}", *order, ""])
        worst = flowreport.corner_slacks(text)
        assert list(worst.values()) == [pytest.approx(0.4, abs=1e-6)] * 4


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="no hold slack for corner fast"):
        flowreport.corner_slacks(case("slack_missing_section.rpt"))


def test_section_without_paths_fails():
    with pytest.raises(ReportError, match="No paths found"):
        flowreport.corner_slacks(case("slack_no_paths.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="0.38O2"):
        flowreport.corner_slacks(case("slack_garbled.rpt"))


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        flowreport.corner_slacks("")


# --- routing ------------------------------------------------------------------

def test_route_known_answer():
    assert flowreport.route_violations(case("route.json")) == 3


def test_missing_route_count_fails():
    with pytest.raises(ReportError, match="lack"):
        flowreport.route_violations(case("route_missing.json"))


def test_garbled_route_metrics_fail():
    with pytest.raises(ReportError, match="not JSON"):
        flowreport.route_violations(case("route_garbled.json"))


# --- command ------------------------------------------------------------------

def test_figures_printed(tmp_path, capsys):
    flowreport.main(run_folders(tmp_path, "corner_slack.rpt", "route.json"))
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 23497.8125",
        "hold_slack_slow_ns = -0.2500",
        "setup_slack_fast_ns = 12.5000",
        "hold_slack_fast_ns = 0.1310",
        "route_violations = 3",
    ]


def test_missing_report_exits_non_zero(tmp_path, capsys):
    reports, logs = run_folders(tmp_path, "corner_slack.rpt", "route.json")
    os.remove(os.path.join(reports, flowreport.SLACK_REPORT))
    with pytest.raises(SystemExit) as stop:
        flowreport.main([reports, logs])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
