# ==============================================================================
# test_flow.py  Tests of the controller flow script
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.py"
CASES  = ROOT / "tests" / "cases" / "flow"

SPEC = importlib.util.spec_from_file_location("run_flow", SCRIPT)
FLOW = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(FLOW)


# ------------------------------------------------------------------------------
# Slack report
# ------------------------------------------------------------------------------

def test_routed_run():
    assert FLOW.worst_slack(CASES / "slack_routed.rpt") == (2.1271, 0.1301)


# Setup is worse at one corner and hold at the other, in both orders.
@pytest.mark.parametrize("case", ["slack_slow_setup.rpt", "slack_fast_setup.rpt"])
def test_worst_of_each_check(case):
    assert FLOW.worst_slack(CASES / case) == (3.5, 0.2)


def test_negative_slack_kept():
    assert FLOW.worst_slack(CASES / "slack_negative.rpt") == (-1.5, -0.042)


@pytest.mark.parametrize("case, message", [
    ("slack_garbled.rpt", "unreadable slack"),
    ("slack_no_fast_hold.rpt", "no slack for fast hold"),
    ("slack_untimed.rpt", "no timed path"),
    ("route_clean.json", "unreadable line"),
    ("absent.rpt", "cannot read"),
])
def test_bad_slack_report(case, message):
    with pytest.raises(FLOW.FlowError, match=message):
        FLOW.worst_slack(CASES / case)


# ------------------------------------------------------------------------------
# Asynchronous path delays
# ------------------------------------------------------------------------------

def test_routed_delays():
    assert FLOW.async_delays(CASES / "async_routed.rpt") == {
        "trip_gate": 4.0481, "trip_rst": 3.7299, "pd_gate": 2.6127, "pd_rst": 5.5517}


# The slow corner is worse for some paths and the fast one for others.
def test_worst_of_each_path():
    assert FLOW.async_delays(CASES / "async_fast_worse.rpt") == {
        "trip_gate": 3.5, "trip_rst": 3.0, "pd_gate": 2.25, "pd_rst": 4.0}


@pytest.mark.parametrize("case, message", [
    ("async_garbled.rpt", "unreadable delay"),
    ("async_no_fast_pd_gate.rpt", "no delay for fast pd_gate"),
    ("async_untimed.rpt", "no timed path from trip to gate"),
    ("async_twice.rpt", "fast trip_gate given twice"),
    ("async_negative.rpt", "delay out of range"),
    ("slack_routed.rpt", "unreadable line"),
    ("absent.rpt", "cannot read"),
])
def test_bad_delay_report(case, message):
    with pytest.raises(FLOW.FlowError, match=message):
        FLOW.async_delays(CASES / case)


# ------------------------------------------------------------------------------
# Route metrics
# ------------------------------------------------------------------------------

def test_clean_route():
    assert FLOW.route_violations(CASES / "route_clean.json") == 0


def test_drc_and_antenna_added():
    assert FLOW.route_violations(CASES / "route_dirty.json") == 5


@pytest.mark.parametrize("case, message", [
    ("route_truncated.json", "unreadable JSON"),
    ("route_no_antenna.json", "violating__nets"),
    ("route_count_as_text.json", "drc_errors"),
    ("slack_routed.rpt", "unreadable JSON"),
    ("absent.json", "cannot read"),
])
def test_bad_route_report(case, message):
    with pytest.raises(FLOW.FlowError, match=message):
        FLOW.route_violations(CASES / case)


# ------------------------------------------------------------------------------
# Whole script, on a stand-in flow
# ------------------------------------------------------------------------------

def run_script(tmp_path, **reports):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir(exist_ok=True)
    shutil.copy(CASES / "fake_flow.mk", flow_home / "Makefile")
    environ = {key: value for key, value in os.environ.items()
               if key not in ("SIGNOFF_DIR", "MAKEFLAGS", "MAKELEVEL")}
    environ.update(FLOW_HOME=str(flow_home), PDK_ROOT=str(tmp_path),
                   **{key: str(value) for key, value in reports.items()})
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")],
                          env=environ, capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = value
    return found


def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, SLACK=CASES / "slack_fast_setup.rpt",
                        ASYNC=CASES / "async_fast_worse.rpt",
                        ROUTE=CASES / "route_dirty.json")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_ns": "3.5000", "hold_ns": "0.2000",
                                      "violations": "5",
                                      "trip_gate_ns": "3.5000", "trip_rst_ns": "3.0000",
                                      "pd_gate_ns": "2.2500", "pd_rst_ns": "4.0000"}


ALL_REPORTS = {"SLACK": CASES / "slack_routed.rpt", "ASYNC": CASES / "async_routed.rpt",
               "ROUTE": CASES / "route_clean.json"}


@pytest.mark.parametrize("reports", [
    {"SLACK": CASES / "slack_routed.rpt"},
    {"ROUTE": CASES / "route_clean.json"},
    {"SLACK": CASES / "slack_routed.rpt", "ROUTE": CASES / "route_clean.json"},
    {**ALL_REPORTS, "SLACK": CASES / "slack_garbled.rpt"},
    {**ALL_REPORTS, "ASYNC": CASES / "async_untimed.rpt"},
    {**ALL_REPORTS, "FAIL": 1},
])
def test_script_fails_without_figures(tmp_path, reports):
    result = run_script(tmp_path, **reports)
    assert result.returncode == 1
    assert result.stderr.startswith("run_flow.py: error:"), result.stderr
    assert "Traceback" not in result.stderr
    assert figures(result.stdout) == {}


def test_stale_reports_cleared(tmp_path):
    assert run_script(tmp_path, **ALL_REPORTS).returncode == 0
    assert run_script(tmp_path, SLACK=CASES / "slack_routed.rpt",
                      ROUTE=CASES / "route_clean.json").returncode == 1
