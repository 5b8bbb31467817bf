# ==============================================================================
# test_topsweep_run.py  Tests of the whole-circuit sweep command bench
# ==============================================================================

import importlib.util
import os
import stat
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "topsweep_run.py"

SPEC = importlib.util.spec_from_file_location("topsweep_run", SCRIPT)
RUN = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RUN)

PART = RUN.SCHEDULE.Part(1, [], 10e-6)


def environment(tmp_path):
    kit = tmp_path / "kit"
    cells = kit / "sky130A" / RUN.STD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* standard cells\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8",
            "PDK_ROOT": str(kit), "PDK": "sky130A"}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_settings(tmp_path):
    environ = environment(tmp_path)
    found = RUN.settings(environ)
    assert Path(found["STD_CELLS"]).is_file()

    for name in ("SIGNOFF_NETLIST", "PDK"):
        with pytest.raises(RUN.RunError, match=name):
            RUN.settings({key: value for key, value in environ.items() if key != name})
    with pytest.raises(RUN.RunError, match="names no file"):
        RUN.settings({**environ, "SIGNOFF_HEADER": str(tmp_path / "absent.spice")})


def test_run_deck(tmp_path):
    found = RUN.settings(environment(tmp_path))
    text = ("* title\n.include spice/weimod_core.spice\n.include spice/weimod.spice\n"
            ".include /abs/lib.spice\nr1 a 0 1k\n.end\n")
    lines = RUN.run_deck(text, found).splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {ROOT / 'spice' / 'weimod_core.spice'}"
    copy = Path(found["SIGNOFF_DIR"]) / "weimod.spice"
    assert lines[2] == f".include {copy}"
    assert "$ROOT" not in copy.read_text()
    assert f"{ROOT}/build/ctrl/weimod_ctrl.vvp" in copy.read_text()
    assert lines[3] == ".include /abs/lib.spice"
    assert lines[-4:] == [f".include {found['SIGNOFF_HEADER']}",
                          f".include {found['SIGNOFF_NETLIST']}",
                          f".include {found['STD_CELLS']}", ".end"]
    with pytest.raises(RUN.RunError, match=".end"):
        RUN.run_deck("* title\nr1 a 0 1k\n", found)
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.run_deck("* title\n.include spice/absent.spice\n.end\n", found)


def test_committed_decks_are_run(tmp_path):
    for path, _, text in RUN.SCHEDULE.decks():
        assert RUN.committed_deck(path, text) == text
    path, _, text = RUN.SCHEDULE.decks()[0]
    with pytest.raises(RUN.RunError, match="stale"):
        RUN.committed_deck(path, text + "* changed\n")


# ------------------------------------------------------------------------------
# Run checks
# ------------------------------------------------------------------------------

def write_part(tmp_path, log, last):
    (tmp_path / "part.log").write_text(log)
    wave = tmp_path / "part.txt"
    if last is not None:
        wave.write_text(f"0 1.8 0 0.1\n{last:.9e} 1.8 {last:.9e} 0.1\n")
    return tmp_path / "part.log", wave


def test_clean_part(tmp_path):
    log, wave = write_part(tmp_path, "Note: fine\nNo. of Data Rows : 2\n", 10e-6)
    assert RUN.check_part(PART, 0, log, wave) == []


@pytest.mark.parametrize("status, log, last, problem", [
    (1, "", 10e-6, "status 1"),
    (0, "Error: unknown subckt\n", 10e-6, "Error"),
    (0, "doAnalyses: TRAN:  Timestep too small\n", 10e-6, "Timestep too small"),
    (0, "run simulation(s) aborted\n", 10e-6, "aborted"),
    (0, "", 9e-6, "stops at 9.000 us"),
    (0, "", None, "no waveform"),
])
def test_failed_part(tmp_path, status, log, last, problem):
    log, wave = write_part(tmp_path, log, last)
    problems = RUN.check_part(PART, status, log, wave)
    assert len(problems) == 1
    assert problem in problems[0]


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("body", ["exit 1\n", "echo 'No. of Data Rows : 0'\n"])
def test_bench_fails_without_results(tmp_path, monkeypatch, capsys, body):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    assert RUN.main() == 1
    captured = capsys.readouterr()
    for number in range(1, RUN.SCHEDULE.PARTS + 1):
        assert f"error: part {number}: " in captured.err
    assert "=" not in captured.out


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert RUN.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
