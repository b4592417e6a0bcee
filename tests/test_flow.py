"""Controller flow: report parsers and the bench's verdicts"""

import shutil
from pathlib import Path

import pytest

from flow import bench, reports, run
from flow.reports import ReportError

CASES = Path(__file__).resolve().parent / "cases"


# Corner slack

def test_corner_slack_known_answer():
    slack = reports.corner_slack(CASES / "flow_corner_slack.rpt")
    assert slack == {("slow", "setup"): 0.8125, ("slow", "hold"): 1.5031,
                     ("fast", "setup"): 2.1040, ("fast", "hold"): -0.1200}


def test_worst_takes_setup_at_one_corner_and_hold_at_the_other():
    worst = reports.worst_by_corner(reports.corner_slack(CASES / "flow_corner_slack.rpt"))
    assert worst == {"slow": 0.8125, "fast": -0.1200}


@pytest.mark.parametrize("setup, hold, expected", [(0.3, 0.7, 0.3), (0.7, 0.3, 0.3), (-0.2, 0.1, -0.2)])
def test_worst_in_both_orders(setup, hold, expected):
    slack = {("slow", "setup"): setup, ("slow", "hold"): hold, ("fast", "setup"): 5.0, ("fast", "hold"): 4.0}
    assert reports.worst_by_corner(slack) == {"slow": expected, "fast": 4.0}


@pytest.mark.parametrize("name", [
    "flow_corner_slack_truncated.rpt",
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_untimed.rpt",
    "flow_corner_slack_repeated.rpt",
    "flow_route.json",
    "no_such_report.rpt",
])
def test_corner_slack_refuses_a_bad_report(name):
    with pytest.raises(ReportError):
        reports.corner_slack(CASES / name)


# Routing violations

def test_route_violations_known_answer():
    assert reports.route_violations(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == (2, 1)


def test_clean_route_reads_zero():
    assert reports.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_drc_clean.rpt") == (0, 0)


@pytest.mark.parametrize("metrics, drc", [
    ("flow_route_garbled.json", "flow_route_drc_clean.rpt"),
    ("flow_route_truncated.json", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.json", "flow_route_drc.rpt"),
    ("flow_route.json", "flow_route_drc_clean.rpt"),
    ("flow_report.json", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.json", "no_such_report.rpt"),
    ("no_such_metrics.json", "flow_route_drc_clean.rpt"),
])
def test_route_violations_refuse_a_bad_report(metrics, drc):
    with pytest.raises(ReportError):
        reports.route_violations(CASES / metrics, CASES / drc)


# Design size

def test_design_size_known_answer():
    assert reports.design_size(CASES / "flow_report.json") == (1356, 10980.5, 23472.5)


@pytest.mark.parametrize("name", ["flow_route.json", "flow_route_truncated.json", "no_such_metrics.json"])
def test_design_size_refuses_a_bad_report(name):
    with pytest.raises(ReportError):
        reports.design_size(CASES / name)


# Bench verdicts

def lay_out_run(work, slack="flow_corner_slack.rpt", metrics="flow_route_clean.json"):
    report_folder, log_folder = reports.folders(work)
    report_folder.mkdir(parents=True)
    log_folder.mkdir(parents=True)
    shutil.copy(CASES / slack, report_folder / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc_clean.rpt", report_folder / "5_route_drc.rpt")
    shutil.copy(CASES / metrics, log_folder / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", log_folder / "6_report.json")
    return report_folder, log_folder


@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(bench, "run", lambda work, cores: (12.5, 20.0) if cores == 4 else None)
    return tmp_path


def test_bench_prints_each_figure(fake_flow, capsys):
    lay_out_run(fake_flow)
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["slow_slack_ns"] == "0.8125"
    assert printed["fast_slack_ns"] == "-0.1200"
    assert printed["fast_hold_slack_ns"] == "-0.1200"
    assert printed["slow_hold_slack_ns"] == "1.5031"
    assert printed["route_violations"] == "0"
    assert printed["cells"] == "1356"
    assert printed["cpu_s"] == "12.5"


def test_bench_adds_antenna_nets_to_the_violations(fake_flow, capsys):
    report_folder, _ = lay_out_run(fake_flow, metrics="flow_route.json")
    shutil.copy(CASES / "flow_route_drc.rpt", report_folder / "5_route_drc.rpt")
    assert bench.main() == 0
    assert "route_violations = 3" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("broken", ["missing", "truncated"])
def test_bench_fails_on_a_missing_or_truncated_report(fake_flow, capsys, broken):
    report_folder, _ = lay_out_run(fake_flow)
    if broken == "missing":
        (report_folder / "6_corner_slack.rpt").unlink()
    else:
        shutil.copy(CASES / "flow_corner_slack_truncated.rpt", report_folder / "6_corner_slack.rpt")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "6_corner_slack.rpt" in output.err
    assert "slack_ns =" not in output.out


def test_bench_fails_when_the_flow_stops(tmp_path, monkeypatch, capsys):
    def stopped(work, cores):
        raise run.FlowError("the flow stopped with code 2")
    monkeypatch.setattr(bench, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(bench, "run", stopped)
    assert bench.main() == 1
    assert "code 2" in capsys.readouterr().err


# Flow set-up

def test_setup_refuses_a_missing_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(run.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    with pytest.raises(run.FlowError, match="FLOW_HOME"):
        run.setup()


def test_setup_refuses_a_missing_tool(monkeypatch):
    monkeypatch.setattr(run.shutil, "which", lambda tool: None if tool == "openroad" else f"/usr/bin/{tool}")
    with pytest.raises(run.FlowError, match="openroad"):
        run.setup()


def test_setup_refuses_a_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(run.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    with pytest.raises(run.FlowError, match="PDK_ROOT"):
        run.setup()
