import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

REPORT = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()

# slacks of the excerpt: hold 0.27 and 0.08 at fast, setup 39.32 and 40.52 at slow
HOLD_WORST = "                                  0.08   slack (MET)"
SETUP_WORST = "                                 39.32   slack (MET)"


def with_slacks(hold, setup, hold_corner="fast", setup_corner="slow"):
    text = REPORT.replace(HOLD_WORST, f"{hold:>38.2f}   slack ({'MET' if hold >= 0 else 'VIOLATED'})")
    text = text.replace(SETUP_WORST, f"{setup:>38.2f}   slack ({'MET' if setup >= 0 else 'VIOLATED'})")
    text = text.replace("Corner: fast", "Corner: HOLD").replace("Corner: slow", "Corner: SETUP")
    return text.replace("Corner: HOLD", f"Corner: {hold_corner}").replace("Corner: SETUP", f"Corner: {setup_corner}")


# KNOWN ANSWERS

def test_excerpt_worst_is_fast_hold():
    assert run_flow.worst_slack(REPORT) == (0.08, "hold", "fast")


def test_excerpt_paths():
    assert run_flow.path_slacks(REPORT, "min") == [(0.27, "fast"), (0.08, "fast")]
    assert run_flow.path_slacks(REPORT, "max") == [(39.32, "slow"), (40.52, "slow")]


def test_route_log_takes_last_iteration():
    assert run_flow.route_violations(ROUTE_LOG) == 0
    assert run_flow.route_violations(ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


# WORST OF BOTH CORNERS

def test_setup_at_slow_worse_than_hold():
    assert run_flow.worst_slack(with_slacks(0.5, -1.25)) == (-1.25, "setup", "slow")


def test_hold_at_fast_worse_than_setup():
    assert run_flow.worst_slack(with_slacks(-0.12, 0.3)) == (-0.12, "hold", "fast")


def test_hold_at_slow_worse_than_setup_at_fast():
    text = with_slacks(-0.2, 0.4, hold_corner="slow", setup_corner="fast")
    assert run_flow.worst_slack(text) == (-0.2, "hold", "slow")


def test_setup_at_fast_worse_than_hold_at_slow():
    text = with_slacks(0.4, -0.2, hold_corner="slow", setup_corner="fast")
    assert run_flow.worst_slack(text) == (-0.2, "setup", "fast")


# BROKEN REPORTS

def test_missing_section_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(REPORT.replace("report_checks -path_delay max", "report_checks -path_delay mux"))


def test_missing_slack_line_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(REPORT.replace(HOLD_WORST, "                                  0.08   slack"))


def test_verdict_against_sign_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(REPORT.replace(HOLD_WORST, "                                 -0.08   slack (MET)"))


def test_unknown_corner_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(REPORT.replace("Corner: fast", "Corner: nokit"))


def test_empty_report_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack("")


def test_route_log_without_count_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_unfinished_routing_fails():
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(tmp_path)


def test_reports_in_place(tmp_path):
    reports = tmp_path / "reports" / run_flow.DESIGN_PATH
    logs = tmp_path / "logs" / run_flow.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    assert run_flow.figures(tmp_path) == ((0.08, "hold", "fast"), 0)


def test_script_exits_non_zero_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--reports-only",
                             "--work", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout and "violations" not in result.stdout


def test_script_exits_non_zero_without_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--work",
                             str(tmp_path / "work")], capture_output=True, text=True, timeout=60,
                            env=environment)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout
