import json
import shutil
from pathlib import Path

import pytest

from subvolt import cic_flow

CASES = Path(__file__).parent / "cases"


def test_markers_are_counted_against_the_router_log():
    assert cic_flow.route_violations(CASES / "cic_flow_drc.rpt", CASES / "cic_flow_route.json") == 3


def test_an_empty_report_counts_zero_only_where_the_router_logged_zero(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert cic_flow.route_violations(report, metrics) == 0
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    with pytest.raises(ValueError):
        cic_flow.route_violations(report, metrics)


def test_a_garbled_or_missing_route_report_fails(tmp_path):
    with pytest.raises(ValueError):
        cic_flow.route_violations(CASES / "cic_flow_drc_garbled.rpt", CASES / "cic_flow_route.json")
    with pytest.raises(OSError):
        cic_flow.route_violations(tmp_path / "absent.rpt", CASES / "cic_flow_route.json")
    with pytest.raises(OSError):
        cic_flow.route_violations(CASES / "cic_flow_drc.rpt", tmp_path / "absent.json")
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 3}))
    with pytest.raises(ValueError):
        cic_flow.route_violations(CASES / "cic_flow_drc.rpt", metrics)
    metrics.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(ValueError):
        cic_flow.route_violations(CASES / "cic_flow_drc.rpt", metrics)


def test_each_check_takes_the_worse_corner():
    slack = cic_flow.corner_slack(CASES / "cic_flow_slack.rpt")
    assert slack == {"setup": 438273.1875, "hold": -0.0213}


def test_the_worse_corner_wins_in_either_order_and_either_corner(tmp_path):
    lines = (CASES / "cic_flow_slack.rpt").read_text().splitlines()
    reversed_order = tmp_path / "reversed.rpt"
    reversed_order.write_text("\n".join(reversed(lines)) + "\n")
    assert cic_flow.corner_slack(reversed_order) == {"setup": 438273.1875, "hold": -0.0213}
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text("\n".join(line.replace("slow", "x").replace("fast", "slow").replace("x", "fast")
                                 for line in lines) + "\n")
    assert cic_flow.corner_slack(swapped) == {"setup": 438273.1875, "hold": -0.0213}


@pytest.mark.parametrize("text", [
    "slow setup 5.0\nslow hold 0.4\nfast setup 7.0\n",
    "slow setup 5.0\nslow hold 0.4\nfast setup 7.0\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 5.0\nslow hold 0.4\nfast setup 7.0\ntypical hold 0.1\n",
    "slow setup 5.0\nslow hold 0.4\nfast setup 7.0\nfast hold 0.1ns\n",
    "slow setup 5.0\nslow hold 0.4\nfast setup 7.0\nfast hold\n",
])
def test_a_garbled_slack_report_fails(tmp_path, text):
    report = tmp_path / "slack.rpt"
    report.write_text(text)
    with pytest.raises(ValueError):
        cic_flow.corner_slack(report)


def test_a_missing_or_infinite_slack_fails(tmp_path):
    with pytest.raises(ValueError):
        cic_flow.corner_slack(CASES / "cic_flow_slack_garbled.rpt")
    with pytest.raises(OSError):
        cic_flow.corner_slack(tmp_path / "absent.rpt")


def place_reports(work):
    reports = work / "reports" / cic_flow.STAGE
    logs = work / "logs" / cic_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "cic_flow_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "cic_flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "cic_flow_slack.rpt", reports / "6_corner_slack.rpt")


def test_main_prints_the_three_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(cic_flow, "run_flow", place_reports)
    assert cic_flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3", "setup_slack_ns = 438273.1875", "hold_slack_ns = -0.0213"]


def test_main_prints_no_figure_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    def stopped(work):
        raise cic_flow.FlowError("the flow stopped with exit code 2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(cic_flow, "run_flow", stopped)
    assert cic_flow.main() == 1
    assert capsys.readouterr().out == ""


def test_main_prints_no_figure_when_a_report_is_missing(tmp_path, monkeypatch, capsys):
    def partial(work):
        place_reports(work)
        (work / "reports" / cic_flow.STAGE / "6_corner_slack.rpt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(cic_flow, "run_flow", partial)
    assert cic_flow.main() == 1
    assert capsys.readouterr().out == ""


def test_the_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(cic_flow.FlowError):
        cic_flow.run_flow(tmp_path)
