# ------------------------------------------------------------------------------
# test_coupling.py  Wiring capacitance of the ramp from a netlist
# ------------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "weimod_coupling.py"
CASES  = ROOT / "tests" / "cases" / "coupling"

SPEC = importlib.util.spec_from_file_location("weimod_coupling", SCRIPT)
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)


def run(netlist, supply="vdd,vbp,y,vbc", ground="vss"):
    stdout, stderr = io.StringIO(), io.StringIO()
    args = [str(netlist), "--net", "ramp", "--supply", supply, "--ground", ground]
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = coupling.main(args)
    return status, stdout.getvalue(), stderr.getvalue()


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_fails(netlist, message, **options):
    status, stdout, stderr = run(netlist, **options)
    assert status == 1
    assert stdout == ""
    assert stderr.startswith("error:") and message in stderr


# ==============================================================================
# Figures
# ==============================================================================

def test_each_net_and_the_sum():
    status, stdout, stderr = run(CASES / "ramp_small.spice")
    assert (status, stderr) == (0, "")
    figures = figures_of(stdout)
    assert list(figures) == ["vdd_ff", "vbp_ff", "y_ff", "vbc_ff", "supply_ff", "vss_ff"]
    assert figures["vdd_ff"] == pytest.approx(0.25)
    assert figures["vbp_ff"] == pytest.approx(0.15)
    assert figures["y_ff"] == pytest.approx(0.3)
    assert figures["supply_ff"] == pytest.approx(0.7)


def test_pieces_and_both_orders_add():
    # C0 on ramp and C1 on its piece ramp__1, written vss first
    figures = figures_of(run(CASES / "ramp_small.spice")[1])
    assert figures["vss_ff"] == pytest.approx(6.5)


def test_net_without_capacitor_to_the_ramp_is_zero():
    # vbc is the cascode's gate in the netlist, with no wiring to the ramp
    assert figures_of(run(CASES / "ramp_small.spice")[1])["vbc_ff"] == 0


@pytest.mark.parametrize("text, value", [("4.5e-15", 4.5e-15), ("2f", 2e-15),
                                         ("0.25fF", 0.25e-15), ("0.0003p", 0.3e-15),
                                         ("1meg", 1e6), ("3", 3.0)])
def test_values(text, value):
    assert coupling.parse_value(text) == pytest.approx(value)


# ==============================================================================
# Failures
# ==============================================================================

def test_missing_file(tmp_path):
    assert_fails(tmp_path / "absent.spice", "cannot read")


def test_unparsed_line():
    assert_fails(CASES / "garbled.spice", "garbled.spice:4: cannot parse")


def test_capacitance_not_a_number():
    assert_fails(CASES / "bad_value.spice", "'two' is not a number")


def test_no_capacitor_in_the_netlist():
    assert_fails(CASES / "no_capacitor.spice", "no capacitor")


def test_no_capacitor_on_the_ramp():
    assert_fails(CASES / "ramp_bare.spice", "no capacitor on ramp", supply="vdd,vbc")


def test_net_missing_from_the_netlist():
    assert_fails(CASES / "ramp_small.spice", "no net x", supply="vdd,x")


def test_two_subcircuits():
    assert_fails(CASES / "two_cells.spice", "2 subcircuits")


def test_net_named_twice():
    assert_fails(CASES / "ramp_small.spice", "named once", supply="vdd,vss")


def test_exit_status_of_the_script(tmp_path):
    for netlist, status in ((CASES / "ramp_small.spice", 0), (tmp_path / "absent.spice", 1)):
        result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--net", "ramp",
                                 "--supply", "vdd"], capture_output=True, text=True, timeout=60)
        assert result.returncode == status, result.stderr
