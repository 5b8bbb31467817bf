# ------------------------------------------------------------------------------
# test_ngspice_runs.py  ngspice runs side by side and their log checks
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ngspice_runs", ROOT / "benches" / "ngspice_runs.py")
RUNS = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RUNS)

FAILURES = re.compile(r"^\s*error\b|aborted", re.IGNORECASE | re.MULTILINE)


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def decks(tmp_path, names):
    jobs = []
    for name in names:
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\n.end\n")
        jobs.append((deck, tmp_path / f"{name}.log"))
    return jobs


def test_results_keep_the_order_of_the_jobs(tmp_path, monkeypatch):
    # the deck named fail exits 3, the others 0, and each log names its deck
    fake_ngspice(tmp_path, monkeypatch,
                 'echo "ran $2"\ncase "$2" in fail.sp) exit 3 ;; esac\nexit 0\n')
    jobs = decks(tmp_path, ["first", "fail", "last"])
    results = RUNS.run_decks(jobs, tmp_path, 2)
    assert [status for status, _ in results] == [0, 3, 0]
    assert all(cpu >= 0 for _, cpu in results)
    for deck, log in jobs:
        assert log.read_text().strip() == f"ran {deck.name}"


def test_limit_of_one_runs_in_turn(tmp_path, monkeypatch):
    # each run appends to one file, so the order shows that none overlapped
    fake_ngspice(tmp_path, monkeypatch,
                 f'echo "start $2" >> {tmp_path}/order\nsleep 0.05\necho "end $2" >> {tmp_path}/order\n')
    jobs = decks(tmp_path, ["a", "b"])
    RUNS.run_decks(jobs, tmp_path, 1)
    assert (tmp_path / "order").read_text().split("\n")[:4] == ["start a.sp", "end a.sp",
                                                                "start b.sp", "end b.sp"]


def test_clean_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: fine\n")
    assert RUNS.log_problems(log, 0, FAILURES) == []


@pytest.mark.parametrize("status, text, problem", [
    (1, "", "status 1"),
    (0, "Error: unknown subckt\n", "Error"),
    (0, "tran simulation(s) aborted\n", "aborted"),
])
def test_failed_run(tmp_path, status, text, problem):
    log = tmp_path / "run.log"
    log.write_text(text)
    problems = RUNS.log_problems(log, status, FAILURES)
    assert len(problems) == 1 and problem in problems[0]


def test_missing_log(tmp_path):
    assert RUNS.log_problems(tmp_path / "none.log", 0, FAILURES) == ["no log"]
