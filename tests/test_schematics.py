# ==============================================================================
# test_schematics.py  Checks of the hand-drawn leaf-cell schematics
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CELLS   = ["weimod_mirror", "weimod_steer", "weimod_tcap", "weimod_comp", "weimod_drv"]
NETLIST = ROOT / "build" / "netlist"
DIFF    = 0.29       # source and drain extension of one finger, um
DIGITS  = 6          # xschem writes the attributes as typed, here to 6 digits


def devices(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    found = re.findall(r"^C \{sky130_fd_pr/([np]fet\w*)\.sym\} [^{]*\{([^}]*)\}", text, re.M)
    return [dict(field.split("=", 1) for field in attributes.split()) for _, attributes in found]


def close(value, expected):
    return float(value) == pytest.approx(expected, rel=10 ** (1 - DIGITS))


# ------------------------------------------------------------------------------
# Junction geometry
# ------------------------------------------------------------------------------

# Sizes are edited by hand, so ad, as, pd, ps, nrd and nrs must be edited with W.
@pytest.mark.parametrize("cell", CELLS)
def test_junctions_follow_width(cell):
    found = devices(cell)
    assert found, f"{cell}: no transistors found"
    for device in found:
        name, width = device["name"], float(device["W"])
        assert device["nf"] == "1", f"{name}: junctions below assume one finger"
        for key, expected in (("ad", width * DIFF), ("as", width * DIFF),
                              ("pd", 2 * (width + DIFF)), ("ps", 2 * (width + DIFF)),
                              ("nrd", DIFF / width), ("nrs", DIFF / width)):
            assert close(device[key], expected), f"{cell} {name}: {key}={device[key]}, W gives {expected:.6g}"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# A wire that misses a pin leaves a net that xschem names netN.
@pytest.mark.parametrize("cell", CELLS)
def test_every_net_is_named(cell):
    netlist = NETLIST / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} missing, run make netlist"
    unnamed = re.findall(r"\bnet\d+\b", netlist.read_text())
    assert not unnamed, f"{cell}: unnamed nets {sorted(set(unnamed))}"
