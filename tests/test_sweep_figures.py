# ------------------------------------------------------------------------------
# test_sweep_figures.py  Pair margin and ramp slope lines of the sweep bench
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sweep.sp"
DSAT  = "@m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def figure_lines():
    text = BENCH.read_text()
    match = re.search(r"^\* pair saturation and ramp slope\n(.*?^print pair_margin_mv slope_change_pct\n)",
                      text, re.S | re.M)
    assert match, "sweep.sp: pair and slope block not found"
    return match.group(1)


# The bench reads the pair's Vdsat from its replica; here a source stands in.
def run(tmp_path, ramp, o1, tail="1.0", dsat="0.05"):
    deck = f"""* sweep figure lines on known signals
.subckt comp
vtail tail 0 {tail}
vo1 o1 0 {o1}
.ends
.subckt core
vramp ramp 0 {ramp}
xcomp comp
.ends
xdut core
vvref vref 0 0.5
vdsat dsat 0 {dsat}
rvref vref 0 1k
.control
tran 0.5n 800n 0 0.5n
meas tran ramp_at when v(xdut.ramp)=v(vref) rise=1
{figure_lines().replace(DSAT, "v(dsat)")}.endc
.end
"""
    path = tmp_path / "figures.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", out, re.M)}


# ------------------------------------------------------------------------------
# Ramp slope
# ------------------------------------------------------------------------------

def test_slope_rises_by_ten_percent(tmp_path):
    # 1 V/us up to 0.3 V, then 1.1 V/us
    ramp = "pwl(0 0 300n 0.3 800n 0.85)"
    assert run(tmp_path, ramp, "0.5")["slope_change_pct"] == pytest.approx(10.0, abs=0.2)


def test_slope_falls_with_its_sign(tmp_path):
    ramp = "pwl(0 0 300n 0.33 800n 0.83)"
    assert run(tmp_path, ramp, "0.5")["slope_change_pct"] == pytest.approx(-100 / 11, abs=0.2)


def test_ramp_short_of_the_window_prints_no_slope(tmp_path):
    figures = run(tmp_path, "pwl(0 0 800n 0.48)", "0.5")
    assert "slope_change_pct" not in figures


# ------------------------------------------------------------------------------
# Pair margin
# ------------------------------------------------------------------------------

# The ramp reaches 0.05 V at 50 ns and vref at 500 ns. o1 comes within 100 mV
# of the tail once inside that window and within 10 mV of it before and after.
RAMP = "pwl(0 0 800n 0.8)"


def test_margin_takes_the_lowest_point_in_the_window(tmp_path):
    o1 = "pwl(0 0.5 20n 0.99 40n 0.5 200n 0.5 210n 0.9 220n 0.5 520n 0.5 540n 0.99 560n 0.5)"
    assert run(tmp_path, RAMP, o1)["pair_margin_mv"] == pytest.approx(50.0, abs=1.0)


def test_margin_subtracts_vdsat(tmp_path):
    o1 = "pwl(0 0.5 200n 0.5 210n 0.8 220n 0.5)"
    figures = run(tmp_path, RAMP, o1, dsat="0.1")
    assert figures["pair_margin_mv"] == pytest.approx(100.0, abs=1.0)


def test_margin_below_vdsat_is_negative(tmp_path):
    o1 = "pwl(0 0.5 200n 0.5 210n 0.98 220n 0.5)"
    assert run(tmp_path, RAMP, o1)["pair_margin_mv"] == pytest.approx(-30.0, abs=1.0)
