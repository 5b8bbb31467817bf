#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# topsweep_run.py  Whole-circuit sweep parts, run side by side
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
MEASURE   = ROOT / "measure" / "weimod_measure.py"

# ngspice can end with status 0 after an error or an aborted analysis, so its
# log is read as well.
FAILURES  = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small",
                       re.IGNORECASE | re.MULTILINE)


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCHEDULE  = load(ROOT / "scripts" / "topsweep_schedule.py")
RUNS      = load(ROOT / "benches" / "ngspice_runs.py")
RunError  = RUNS.RunError
settings  = RUNS.settings
STD_CELLS = RUNS.STD_CELLS


# ==============================================================================
# Decks
# ==============================================================================

# A project file that names $ROOT (the controller's logic view) is read
# through a copy in the run folder with the path filled in, as signoff does
# for its own decks.
def project_include(name, folder):
    path = ROOT / name
    try:
        text = path.read_text()
    except OSError as exc:
        raise RunError(f"cannot read {name}: {exc.strerror}") from None
    if "$ROOT" not in text:
        return path
    copy = Path(folder) / path.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return copy


def absolute_includes(text, folder):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            line = f".include {project_include(fields[1], folder)}"
        lines.append(line)
    return lines


# The header and the cells come last, so that the corner's vdd overrides the
# deck's own default.
def run_deck(text, found):
    lines = absolute_includes(text, found["SIGNOFF_DIR"])
    if lines[-1].strip().lower() != ".end":
        raise RunError("the deck does not end with .end")
    includes = [f".include {found[name]}"
                for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "STD_CELLS")]
    return "\n".join(lines[:-1] + includes + [".end", ""])


def committed_deck(path, text):
    try:
        committed = path.read_text()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from None
    if committed != text:
        raise RunError(f"{path.relative_to(ROOT)} is stale, rerun scripts/topsweep_schedule.py")
    return committed


# ==============================================================================
# Runs
# ==============================================================================

def last_time(path):
    try:
        lines = path.read_text().split("\n")
    except OSError:
        return None
    for line in reversed(lines):
        fields = line.split()
        if fields:
            try:
                return float(fields[0])
            except ValueError:
                return None
    return None


def check_part(part, status, log, wave):
    problems = RUNS.log_problems(log, status, FAILURES)
    end = last_time(wave)
    if end is None:
        problems.append(f"no waveform in {wave.name}")
    elif end < part.stop - 1e-12:
        problems.append(f"the waveform stops at {end * 1e6:.3f} us of {part.stop * 1e6:.3f} us")
    return problems


def main():
    try:
        found = settings(os.environ)
        folder = Path(found["SIGNOFF_DIR"])
        jobs = []
        for path, part, text in SCHEDULE.decks():
            committed_deck(path, text)
            deck = folder / path.name
            deck.write_text(run_deck(text, found))
            jobs.append((part, deck, deck.with_suffix(".log")))
    except RunError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    start = time.monotonic()
    results = RUNS.run_decks([(deck, log) for _, deck, log in jobs], folder, len(jobs))
    print(f"# {len(jobs)} parts in {time.monotonic() - start:.0f} s")

    failed = False
    for (part, deck, log), (status, cpu) in zip(jobs, results):
        wave = folder / f"topsweep_{part.number}.txt"
        print(f"# part {part.number}: {len(part.steps)} levels, "
              f"{part.stop * 1e6:.1f} us, {cpu:.0f} s CPU")
        for problem in check_part(part, status, log, wave):
            print(f"error: part {part.number}: {problem}, see {log.name}", file=sys.stderr)
            failed = True
    sys.stdout.flush()
    if failed:
        return 1

    command = [sys.executable, str(MEASURE), "topsweep"]
    command += [str(folder / f"topsweep_{part.number}.txt") for part, _, _ in jobs]
    command += ["--names", "gate,vctrl", "--vdd", found["SIGNOFF_VDD"], "--expect"]
    command += [str(len(part.steps)) for part, _, _ in jobs]
    return subprocess.run(command).returncode


if __name__ == "__main__":
    sys.exit(main())
