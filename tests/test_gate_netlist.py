# ==============================================================================
# test_gate_netlist.py  Tests of the controller gate netlist writer
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "scripts" / "gate_netlist.py"
CASES   = ROOT / "tests" / "cases" / "gate_netlist"
LIBRARY = CASES / "cells.spice"


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

def run(verilog, spice=LIBRARY):
    assert SCRIPT.is_file(), f"{SCRIPT} is missing"
    return subprocess.run([sys.executable, str(SCRIPT), str(verilog), str(spice)],
                          capture_output=True, text=True, timeout=60)


def subcircuit(verilog, spice=LIBRARY):
    result = run(verilog, spice)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return [line for line in result.stdout.splitlines() if line and not line.startswith("*")]


# The error must come from the script's own checks, so a crash or a missing
# interpreter cannot pass for a rejected input.
def assert_rejected(verilog, spice=LIBRARY):
    result = run(verilog, spice)
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("gate_netlist.py: error:"), result.stderr
    assert "Traceback" not in result.stderr
    assert ".subckt" not in result.stdout
    return result.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_pins_follow_library_order():
    assert subcircuit(CASES / "pair.v") == [
        ".subckt pair clk a b rst_n q vdd vss",
        "X_0_ a b vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1",
        "X_1_ clk n1 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        ".ends",
    ]


def test_reordered_library_moves_nets_with_pins():
    assert subcircuit(CASES / "pair.v", CASES / "cells_reordered.spice") == [
        ".subckt pair clk a b rst_n q vdd vss",
        "X_0_ b a vdd vss vdd vss n1 sky130_fd_sc_hd__nand2_1",
        "X_1_ rst_n n1 clk vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        ".ends",
    ]


def test_open_output_gets_own_net():
    lines = subcircuit(CASES / "open_output.v")
    assert "X_1_ clk n1 rst_n vss vss vdd vdd _1__Q_open sky130_fd_sc_hd__dfrtp_1" in lines


def test_cell_count_in_header():
    result = run(CASES / "pair.v")
    assert result.returncode == 0, result.stderr
    assert "* 2 cells" in result.stdout.splitlines()


# ------------------------------------------------------------------------------
# Rejected inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_cell.v", "sky130_fd_sc_hd__nor2_1 (instance _0_) is not in the SPICE library"),
    ("unknown_pin.v",  "has no pin C (instance _0_)"),
    ("open_input.v",   "input pin B of instance _0_"),
    ("empty_input.v",  "input pin B of instance _0_"),
    ("power_pin.v",    "power pin VPWR of instance _0_"),
    ("garbled.v",      "cannot parse near '@'"),
    ("truncated.v",    "found 'end of file'"),
])
def test_bad_netlist(case, message):
    assert message in assert_rejected(CASES / case)


def test_missing_netlist(tmp_path):
    assert "cannot read netlist" in assert_rejected(tmp_path / "absent.v")


def test_missing_library(tmp_path):
    assert "cannot read SPICE library" in assert_rejected(CASES / "pair.v", tmp_path / "absent.spice")


def test_library_without_cells():
    assert "no .subckt found" in assert_rejected(CASES / "pair.v", CASES / "no_subckt.spice")
