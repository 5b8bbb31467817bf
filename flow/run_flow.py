#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_flow.py    Controller through the stock ORFS flow
# -----------------------------------------------------------------------------

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
# Asynchronous paths of async_delay.tcl: trip to gate and rst through off's
# clear, pd to gate, pd to rst through pd_sync's set and off's clear
PATHS     = ("trip_gate", "trip_rst", "pd_gate", "pd_rst")
NUM_CORES = 2
DESIGN    = Path("sky130hd/weimod_ctrl/base")

# A corner with no timed path reports a slack of about 1e30.
NO_PATH_NS = 1e20

ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets")

# Variables of an outer make that would hand the flow more jobs
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")


class FlowError(Exception):
    pass


# =============================================================================
# Reports
# =============================================================================

def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def corner_table(path, names, quantity):
    """Values of a report with one 'corner name value' line for each corner and name."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in names:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        key = (fields[0], fields[1])
        if key in found:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        found[key] = (number, fields[2])

    missing = [f"{corner} {name}" for corner in CORNERS for name in names
               if (corner, name) not in found]
    if missing:
        raise FlowError(f"{path}: no {quantity} for {', '.join(missing)}")
    return found


def read_number(path, number, text, quantity):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{path}:{number}: unreadable {quantity} {text!r}")


def worst_slack(path):
    """Worst setup and hold slack in ns over the corners of a slack report."""
    found = {}
    for key, (number, text) in corner_table(path, CHECKS, "slack").items():
        slack = read_number(path, number, text, "slack")
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"{path}:{number}: no timed path ({text})")
        found[key] = slack
    return tuple(min(found[corner, check] for corner in CORNERS) for check in CHECKS)


def async_delays(path):
    """Worst delay in ns of each asynchronous path over the corners of a delay report."""
    found = {}
    for key, (number, text) in corner_table(path, PATHS, "delay").items():
        if text == "none":
            raise FlowError(f"{path}:{number}: no timed path from {key[1].replace('_', ' to ')}")
        delay = read_number(path, number, text, "delay")
        if not math.isfinite(delay) or not 0 < delay < NO_PATH_NS:
            raise FlowError(f"{path}:{number}: delay out of range ({text})")
        found[key] = delay
    return {name: max(found[corner, name] for corner in CORNERS) for name in PATHS}


def route_violations(path):
    """Detailed-routing DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error.msg}, line {error.lineno})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")

    total = 0
    for name in ROUTE_METRICS:
        count = metrics.get(name)
        if type(count) is not int or count < 0:
            raise FlowError(f"{path}: no count under {name}")
        total += count
    return total


# =============================================================================
# Flow
# =============================================================================

def flow_command(flow_home, work, target):
    return ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", target]


def run_make(command, environ, folder, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, env=environ,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error.strerror}")
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {log}:\n"
                        + "\n".join(tail))


def run_flow(folder, cdl):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = os.environ["FLOW_HOME"]

    # The flow skips a step whose log exists, even from a failed run, so every
    # run starts from an empty folder. Its tools get a HOME and a runtime
    # folder of their own there.
    work = folder / "work"
    home = folder / "home"
    shutil.rmtree(work, ignore_errors=True)
    shutil.rmtree(home, ignore_errors=True)
    work.mkdir(parents=True)
    home.mkdir(mode=0o700)

    environ = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    environ.update(HOME=str(home), XDG_RUNTIME_DIR=str(home), WEIMOD_ROOT=str(ROOT),
                   FLOW_HOME=flow_home)

    run_make(flow_command(flow_home, work, "finish"), environ, folder, folder / "flow.log")

    # CDL with the kit's SPICE masters in place of the platform's
    if cdl:
        masters = Path(environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        results = work / "results" / DESIGN
        command = flow_command(flow_home, work, str(results / "6_final.cdl"))
        run_make(command + [f"CDL_FILE={masters}"], environ, folder, folder / "cdl.log")
    return work


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="Run weimod_ctrl through ORFS on sky130hd.")
    parser.add_argument("--out", type=Path,
                        help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cdl", action="store_true",
                        help="also write a CDL netlist of the routed design")
    args = parser.parse_args()

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        work = run_flow(folder, args.cdl)
        reports = work / "reports" / DESIGN
        logs = work / "logs" / DESIGN
        setup, hold = worst_slack(reports / "6_corner_slack.rpt")
        delays = async_delays(reports / "6_async_delay.rpt")
        violations = route_violations(logs / "5_2_route.json")
    except FlowError as error:
        print(f"run_flow.py: error: {error}", file=sys.stderr)
        return 1

    # Corner detail
    print(read_text(reports / "6_corner_slack.rpt").rstrip())
    print(read_text(reports / "6_async_delay.rpt").rstrip())
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU, in {work}")

    print(f"setup_ns = {setup:.4f}")
    print(f"hold_ns = {hold:.4f}")
    print(f"violations = {violations}")
    for name in PATHS:
        print(f"{name}_ns = {delays[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
