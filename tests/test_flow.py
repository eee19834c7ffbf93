import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reversed_corners(text):
    """The same report with its corner sections in the other order."""
    lines = text.splitlines()
    return "\n".join(lines[3:] + lines[:3]) + "\n"


def stage_run(work):
    """Lay out the case reports where the flow leaves its own."""
    reports = work / "reports/ihp-sg13g2/trimreg/base"
    logs = work / "logs/ihp-sg13g2/trimreg/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    return reports, logs


# corner slacks

def test_known_corner_slacks():
    slacks = flow.corner_slacks(case("flow_corners.rpt"))
    assert slacks["slow"] == {"setup_slack": 38.9233, "hold_slack": 0.3856}
    assert slacks["fast"] == {"setup_slack": 39.4577, "hold_slack": 0.1271}


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_of_two_corners_in_both_orders(order):
    text = case("flow_corners.rpt")
    if order == "fast first":
        text = reversed_corners(text)
    # setup is worst at slow and hold at fast
    assert flow.worst_slacks(flow.corner_slacks(text)) == (38.9233, 0.1271)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_negative_slack_keeps_its_sign(order):
    text = case("flow_corners_negative.rpt")
    if order == "fast first":
        text = reversed_corners(text)
    assert flow.worst_slacks(flow.corner_slacks(text)) == (-0.25, -0.03)


@pytest.mark.parametrize("name", [
    "flow_corners_fast_only.rpt",
    "flow_corners_garbled.rpt",
    "flow_corners_unconstrained.rpt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case(name))


def test_empty_corner_report_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks("")


def test_metrics_must_agree_with_corners():
    flow.check_against_metrics(38.9233, 0.1271, {"finish__timing__setup__ws": 38.9233,
                                                 "finish__timing__hold__ws": 0.127109})
    with pytest.raises(flow.ReportError):
        flow.check_against_metrics(38.9233, 0.3856, {"finish__timing__setup__ws": 38.9233,
                                                     "finish__timing__hold__ws": 0.127109})
    with pytest.raises(flow.ReportError):
        flow.check_against_metrics(38.9233, 0.1271, {"finish__timing__setup__ws": 38.9233})


# route violations

def test_known_route_violations():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 3
    assert flow.router_count(case("flow_route.log")) == 3
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route():
    assert flow.route_violations("", case("flow_route_clean.log")) == 0


def test_report_and_log_must_agree():
    with pytest.raises(flow.ReportError):
        flow.route_violations("", case("flow_route.log"))
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))


def test_bad_route_reports_fail():
    with pytest.raises(flow.ReportError):
        flow.drc_count(case("flow_route_drc_garbled.rpt"))
    with pytest.raises(flow.ReportError):
        flow.router_count(case("flow_route_garbled.log"))
    with pytest.raises(flow.ReportError):
        flow.router_count("")


# whole run folder

def test_run_folder_figures(tmp_path):
    stage_run(tmp_path)
    assert flow.figures(tmp_path) == (38.9233, 0.1271, 0)


@pytest.mark.parametrize("missing", ["6_corners.rpt", "6_report.json", "5_route_drc.rpt", "5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = stage_run(tmp_path)
    for folder in (reports, logs):
        (folder / missing).unlink(missing_ok=True)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path)


def test_script_exits_nonzero_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow/run.py"), "--work", str(tmp_path),
                             "--reports-only"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
