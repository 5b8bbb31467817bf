# ==============================================================================
# test_antenna_check.py  Tests of the drawn cells' antenna check
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "antenna_check.py"
CASES  = ROOT / "tests" / "cases" / "antenna"
LAYOUT = ROOT / "build" / "layout"
UNIT   = 0.005

SPEC = importlib.util.spec_from_file_location("antenna_check", SCRIPT)
CHECK = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(CHECK)


def case(name):
    return (CASES / name).read_text()


def classes():
    return CHECK.resist_classes(case("kit.tech"))


# ------------------------------------------------------------------------------
# Magic's report
# ------------------------------------------------------------------------------

def test_clean_report():
    assert CHECK.parse_report(case("clean.err")) == []


def test_one_violation():
    assert CHECK.parse_report(case("violation.err")) == [
        {"plane": "metal3", "ratio": 586.943, "limit": 400.0,
         "gate": (-5358, -5922, -5328, -5722)}]


def test_plane_with_space_and_many_reports():
    reports = CHECK.parse_report(case("two_planes.err"))
    assert [report["plane"] for report in reports] == ["metal1 contact", "metal3"]
    assert reports[1]["limit"] == 0.00278692


@pytest.mark.parametrize("name, message", [
    ("garbled.err",   "unparsed line: Error: could not read cell"),
    ("truncated.err", "ends inside a violation"),
    ("ratio_text.err", "unparsed line: Effective antenna ratio lots"),
])
def test_bad_report(name, message):
    with pytest.raises(CHECK.CheckError, match=message):
        CHECK.parse_report(case(name))


def test_markers():
    text = "Magic 8.3\nantenna_check: unit 0.004999999888241291\nantennacheck finished.\n" \
           "antenna_check: done\n"
    assert CHECK.parse_markers(text) == UNIT


@pytest.mark.parametrize("text, message", [
    ("antenna_check: unit 0.005\nantenna_check: done\n", "did not finish"),
    ("antenna_check: unit 0.005\nantennacheck finished.\n", "stopped before its end"),
    ("antennacheck finished.\nantenna_check: done\n", "no drawing unit"),
])
def test_missing_markers(text, message):
    with pytest.raises(CHECK.CheckError, match=message):
        CHECK.parse_markers(text)


# ------------------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------------------

def test_resist_classes_of_first_style():
    assert [(plane, value) for _, plane, value in classes()] == [
        ("well", 4400000), ("active", 120000), ("active", 48200),
        ("locali", 12800), ("metal1", 125), ("metal2", 125)]
    assert [CHECK.is_diffusion(item) for item in classes()] == [
        False, True, False, False, False, False]


def test_rules_scaled_and_none_kept():
    text = CHECK.scaled_rules(case("kit.tech"), 1e6)
    assert " antenna poly sidewall 5e-05 none" in text.splitlines()
    assert " antenna m1,m2,m3 sidewall 0.0004 0.0022 0.0004" in text.splitlines()
    assert " resist (allm1)/metal1\t\t   125" in text.splitlines()


def test_no_rules():
    with pytest.raises(CHECK.CheckError, match="no antenna rules"):
        CHECK.scaled_rules("extract\n style ngspice\nend\n", 1e6)


# ------------------------------------------------------------------------------
# Extracted cell
# ------------------------------------------------------------------------------

def test_gate_only_net():
    ports, nodes, devices = CHECK.parse_ext(case("small_flat.ext"), classes())
    CHECK.gate_nets(nodes, devices, classes(), UNIT)
    assert ("gate", "in") in ports
    assert nodes["in"]["gate"] == pytest.approx(0.45)
    assert not nodes["in"]["diffusion"]
    assert nodes["out"]["diffusion"] and nodes["vss"]["diffusion"]
    assert CHECK.metal_area(nodes["in"], classes(), ("metal1", "metal2"), UNIT) == \
        pytest.approx(1.1)


def test_net_of_gate():
    _, _, devices = CHECK.parse_ext(case("small_flat.ext"), classes())
    assert CHECK.net_of_gate((300, 200, 330, 400), devices) == "in"
    with pytest.raises(CHECK.CheckError, match="matches 0 gate nets"):
        CHECK.net_of_gate((500, 200, 530, 400), devices)


@pytest.mark.parametrize("name, message", [
    ("short_node.ext",    'unparsed line: node "out"'),
    ("other_classes.ext", "resistance classes differ"),
])
def test_bad_ext(name, message):
    with pytest.raises(CHECK.CheckError, match=message):
        CHECK.parse_ext(case(name), classes())


def test_reset_switch_gate():
    kit = CHECK.resist_classes((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
                                / CHECK.TECH).read_text())
    _, nodes, devices = CHECK.parse_ext(case("tcap_flat.ext"), kit)
    CHECK.gate_nets(nodes, devices, kit, UNIT)
    assert nodes["rst"]["gate"] == pytest.approx(0.3)
    assert not nodes["rst"]["diffusion"]
    assert nodes["ramp"]["diffusion"]


# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_capacitor_cell(tmp_path):
    result = run("weimod_tcap", "--gds-dir", str(LAYOUT), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    assert rows[1][:2] == ["weimod_tcap", "0"]
    assert ["weimod_tcap", "rst", "0.300"] in [row[:3] for row in rows]


def test_missing_gds(tmp_path):
    result = run("weimod_tcap", "--gds-dir", str(tmp_path), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "weimod_tcap.gds: missing" in result.stderr


def test_wrong_cell_in_gds(tmp_path):
    (tmp_path / "weimod_steer.gds").write_bytes((LAYOUT / "weimod_tcap.gds").read_bytes())
    result = run("weimod_steer", "--gds-dir", str(tmp_path), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "no cell weimod_steer" in result.stderr


def test_unknown_kit(tmp_path):
    result = run("weimod_tcap", "--pdk", "nokit", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "nokit" in result.stderr
