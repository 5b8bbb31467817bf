# ==============================================================================
# test_offset_budget.py  Tests of the comparator offset budget bench
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "offset_budget.py"
CASES  = ROOT / "tests" / "cases" / "offset_budget"

SPEC = importlib.util.spec_from_file_location("offset_budget", SCRIPT)
BUDGET = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BUDGET)

# Gain to the output from each element's source, by device name
GAINS = {"XMT": 1.0, "XMA[1]": -25.0, "XMA[0]": -25.0, "XMB[1]": 25.0, "XMB[0]": 25.0,
         "XRDA[1]": 5.0, "XRDA[0]": 5.0, "XRDB[1]": -5.0, "XRDB[0]": -5.0, "XMO": 0.5}


def small_cell():
    ports, body = BUDGET.read_cell((CASES / "cells.spice").read_text())
    devices = BUDGET.parse_devices(body)
    return ports, body, devices


def log_for(devices, probes, skip=None):
    lines = ["trip 0.5001", "gain input 100"]
    for index, _, second in probes:
        if index == skip:
            continue
        lines.append(f"gain {index} {GAINS[devices[index].name]}")
        if second:
            lines.append(f"drop {index} 0.1")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_read_cell():
    ports, body, devices = small_cell()
    assert ports == ["vdd", "vss", "inp", "inm", "ibias", "pd", "pdb", "out"]
    assert [device.name for device in devices][:3] == ["XMT", "XMA[1]", "XMA[0]"]
    joined = next(device for device in devices if device.name == "XMB[1]")
    assert joined.params["m"] == "1"
    assert len(devices) == 11

    with pytest.raises(BUDGET.RunError, match="no complete .subckt"):
        BUDGET.read_cell(".subckt other a b\n.ends\n")
    with pytest.raises(BUDGET.RunError, match="no complete .subckt"):
        BUDGET.read_cell(".subckt weimod_comp a b\nX1 a b sky130_fd_pr__nfet_01v8 W=1 L=1\n")


def test_net_count():
    assert BUDGET.net_count(["XMO", "out", "f1", "vss", "vss", "sky130_fd_pr__nfet_01v8", "L=1"]) == 4
    assert BUDGET.net_count(["C1", "f1", "vss", "2f"]) == 2
    assert BUDGET.net_count(["M1", "d", "g", "s", "b", "nmos", "W=1"]) == 4
    with pytest.raises(BUDGET.RunError, match="Q1: no rule"):
        BUDGET.net_count(["Q1", "c", "b", "e", "npn"])


def test_device_sizes():
    _, _, devices = small_cell()
    named = {device.name: device for device in devices}
    assert named["XMA[0]"].area == pytest.approx(30.0)
    assert named["XRDA[0]"].area == pytest.approx(14.0)
    assert named["XDUMMY"].idle
    assert not named["XMO"].idle

    broken = BUDGET.parse_devices([["X1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "L=1"]])
    with pytest.raises(BUDGET.RunError, match="no w"):
        broken[0].area
    with pytest.raises(BUDGET.RunError, match="cannot read"):
        BUDGET.parse_devices([["X1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "W", "1"]])


def kit():
    return BUDGET.Kit(CASES / "slopes.spice", CASES / "fets.spice")


def one(model, width, length):
    return BUDGET.parse_devices([["X1", "d", "g", "s", "b", f"sky130_fd_pr__{model}",
                                  f"W={width}", f"L={length}"]])[0]


def test_kit_sigma(tmp_path):
    found = kit()
    assert found.slopes["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(10.89e-3)
    assert found.sigma(one("pfet_01v8_lvt", 4, 7.5)) == pytest.approx(10.89e-3 / math.sqrt(30.0))
    assert found.sigma(one("pfet_01v8", 1, 2)) == pytest.approx(5.856e-3 / math.sqrt(2.0))

    # nfet_01v8 scales its mismatch with the geometry terms of its delvto
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 0.5 + 0.965) * (0.001 * 56 / 0.25 + 0.999)
    assert found.sigma(one("nfet_01v8", 0.5, 0.5)) == pytest.approx(3.356e-3 / 0.5 * factor)
    assert factor == pytest.approx(1.99, abs=0.01)

    _, _, devices = small_cell()
    unit = next(device for device in devices if device.name == "XRDA[0]")
    assert found.sigma(unit) == pytest.approx(2.06e-2 / math.sqrt(14.0))

    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BUDGET.RunError, match="no mismatch slopes"):
        BUDGET.Kit(empty, CASES / "fets.spice")
    with pytest.raises(BUDGET.RunError, match="no sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"):
        found.sigma(one("pfet_01v8_hvt", 1, 1))
    extra = BUDGET.parse_devices([["X1", "a", "b", "vss", "sky130_fd_pr__res_xhigh_po_0p35",
                                   "L=40"]])[0]
    with pytest.raises(BUDGET.RunError, match="no sw_mm_sky130_fd_pr__res_xhigh_po "):
        found.sigma(extra)

    found.slopes["sw_mm_vth0_sky130_fd_pr__nfet_bad"] = 1e-3
    with pytest.raises(BUDGET.RunError, match="cannot evaluate"):
        found.sigma(one("nfet_bad", 1, 1))
    found.slopes["sw_mm_vth0_sky130_fd_pr__nfet_none"] = 1e-3
    with pytest.raises(BUDGET.RunError, match="no subcircuit sky130_fd_pr__nfet_none"):
        found.sigma(one("nfet_none", 1, 1))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_shifted_body():
    ports, body, devices = small_cell()
    lines, probes = BUDGET.shifted_body(ports, body, devices)
    names = [devices[index].name for index, _, _ in probes]
    assert "XDUMMY" not in names
    assert len(probes) == 10

    index = names.index("XMA[1]")
    shifted = probes[index][0]
    assert f"vs_{shifted} s_{shifted} inp dc 0 ac 0" in lines
    assert f"xc_XMA[1] c_f1 s_{shifted} c_tail c_tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1 m=1" in lines

    unit = probes[names.index("XRDA[1]")]
    assert unit[1:] == ("c_rda_1_", "0")
    assert "Cc_C1 c_f1 0 2f" in lines
    assert any(line.startswith("xc_XMO cmpout ") for line in lines)


def test_deck_probes():
    ports, body, devices = small_cell()
    lines, probes = BUDGET.shifted_body(ports, body, devices)
    found = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = BUDGET.deck(lines, probes, found)
    assert text.startswith("* offset_budget")
    assert text.rstrip().endswith(".end")
    assert text.count("ac lin 1 10 10") == len(probes) + 1
    assert text.count("echo \"drop ") == 4
    assert ".include /run/cells.spice" in text
    assert "v(0)" not in text and "v(c_rda_1_) - 0" in text


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_budget_figures():
    ports, body, devices = small_cell()
    _, probes = BUDGET.shifted_body(ports, body, devices)
    values = BUDGET.read_log(log_for(devices, probes), probes)
    groups = BUDGET.budget(devices, BUDGET.contributions(devices, probes, values, kit()))

    labels = [entry["label"] for entry in groups]
    assert labels[:2] in (["MA", "MB"], ["MB", "MA"])
    assert {"RDA", "RDB", "MT", "MO"} <= set(labels)
    strings = {entry["label"]: entry["units"] for entry in groups}
    assert strings["RDA"] == 2 and strings["RDB"] == 2

    unit_pair = 0.25 * 10.89e-3 / math.sqrt(30.0)
    unit_resistor = 0.05 * 0.1 * 2.06e-2 / math.sqrt(14.0)
    tail = 0.01 * 5.856e-3 / math.sqrt(2.0)
    geometry = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.5 + 0.965) * (0.001 * 56 / 0.075 + 0.999)
    output = 0.005 * 3.356e-3 / math.sqrt(0.075) * geometry
    found = BUDGET.figures(groups)
    assert found["pair_mv"] == pytest.approx(2 * unit_pair * 1e3)
    assert found["rest_mv"] == pytest.approx(
        math.sqrt(4 * unit_resistor ** 2 + tail ** 2 + output ** 2) * 1e3)
    assert found["budget_mv"] == pytest.approx(math.hypot(found["pair_mv"], found["rest_mv"]))


def test_table(tmp_path):
    ports, body, devices = small_cell()
    _, probes = BUDGET.shifted_body(ports, body, devices)
    values = BUDGET.read_log(log_for(devices, probes), probes)
    groups = BUDGET.budget(devices, BUDGET.contributions(devices, probes, values, kit()))
    BUDGET.write_table(tmp_path / "table.txt", groups, values, "tt")
    text = (tmp_path / "table.txt").read_text().splitlines()
    assert text[0] == "# corner tt, trip at 500.100 mV"
    assert text[-1] == f"# rss {BUDGET.figures(groups)['budget_mv']:.3f} mV"
    assert len(text) == 2 + len(groups) + 1


def test_incomplete_log():
    ports, body, devices = small_cell()
    _, probes = BUDGET.shifted_body(ports, body, devices)
    with pytest.raises(BUDGET.RunError, match="the log lacks gain"):
        BUDGET.read_log(log_for(devices, probes, skip=probes[3][0]), probes)
    with pytest.raises(BUDGET.RunError, match="the log lacks trip"):
        BUDGET.read_log("gain input 100\n", probes)
    flat = log_for(devices, probes).replace("gain input 100", "gain input 0")
    with pytest.raises(BUDGET.RunError, match="no gain from the input"):
        BUDGET.read_log(flat, probes)


def test_no_pair():
    ports, body, devices = small_cell()
    _, probes = BUDGET.shifted_body(ports, body, devices)
    values = BUDGET.read_log(log_for(devices, probes), probes)
    rows = [row for row in BUDGET.contributions(devices, probes, values, kit())
            if row[0].nets[1] != "inm"]
    with pytest.raises(BUDGET.RunError, match="found 1 groups"):
        BUDGET.figures(BUDGET.budget(devices, rows))


def test_main_outside_signoff(monkeypatch, capsys):
    for name in BUDGET.RUNS.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert BUDGET.main() == 1
    assert "run this bench through signoff" in capsys.readouterr().err
