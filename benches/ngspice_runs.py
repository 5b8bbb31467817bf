#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ngspice_runs.py  ngspice decks side by side, and their log checks
# ------------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
from pathlib import Path

STD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SETTINGS  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "PDK_ROOT", "PDK")


class RunError(Exception):
    pass


def settings(environ):
    """What signoff hands a command bench, with the kit's standard cells."""
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    found = {name: environ[name] for name in SETTINGS}
    found["STD_CELLS"] = str(Path(found["PDK_ROOT"]) / found["PDK"] / STD_CELLS)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "STD_CELLS"):
        if not Path(found[name]).is_file():
            raise RunError(f"{name} names no file: {found[name]}")
    return found


def log_problems(log, status, failures):
    """Why a run failed: its exit status, a missing log or a line of failures in it."""
    problems = []
    if status != 0:
        problems.append(f"ngspice ended with status {status}")
    try:
        failure = failures.search(log.read_text(errors="replace"))
    except OSError:
        failure = None
        problems.append("no log")
    if failure:
        problems.append(f"its log reports '{failure.group(0).strip()}'")
    return problems


def run_decks(jobs, folder, limit):
    """Runs (deck, log) pairs in folder, limit at a time.

    Returns the exit status and CPU seconds of each, in the order of jobs.
    A SIGTERM or SIGINT kills every run that is still going.
    """
    children = {}

    def stop_children(signum, frame):
        for _, process in children.values():
            process.kill()
        sys.exit(128 + signum)

    handlers = {number: signal.signal(number, stop_children)
                for number in (signal.SIGTERM, signal.SIGINT)}
    results = [None] * len(jobs)
    try:
        waiting = list(enumerate(jobs))
        while waiting or children:
            while waiting and len(children) < limit:
                index, (deck, log) = waiting.pop(0)
                with open(log, "w") as handle:
                    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                               stdout=handle, stderr=subprocess.STDOUT)
                children[process.pid] = (index, process)
            pid, status, usage = os.wait4(-1, 0)
            if pid in children:
                index, _ = children.pop(pid)
                results[index] = (os.waitstatus_to_exitcode(status),
                                  usage.ru_utime + usage.ru_stime)
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)
    return results
