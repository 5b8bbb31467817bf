# ==============================================================================
# test_model_run.py  Tests of the model bench and the core model
# ==============================================================================

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model_run.py"
CASES  = ROOT / "tests" / "cases" / "model"

SPEC = importlib.util.spec_from_file_location("model_run", SCRIPT)
RUN = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RUN)

ICARUS = shutil.which("iverilog") and shutil.which("vvp")


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Current table
# ------------------------------------------------------------------------------

def test_table_levels():
    levels = RUN.table_levels(1.62)
    assert levels[0] == 0 and levels[-1] == 1.62
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
    steep = [level for level in levels if 0.6 <= level <= 1.0]
    assert max(later - earlier for earlier, later in zip(steep, steep[1:])) <= 0.001 + 1e-9
    assert len(steep) == 401


def test_staircase():
    points = RUN.staircase([0.1, 0.2, 0.4], 300e-9)
    assert points[0] == (0.0, 0.1)
    assert points[1:3] == [(300e-9, 0.1), (300e-9 + 1e-9, 0.2)]
    assert points[-1] == (900e-9, 0.4)


def test_table_control_refuses_long_staircase():
    with pytest.raises(RUN.RunError, match="too many"):
        RUN.table_control([0.001 * k for k in range(RUN.MAX_WORDS)], "table.txt")


# Each level settles towards its current with a 20 ns time constant.
def staircase_wave(path, currents, hold=RUN.HOLD_LEVEL, cut=0):
    rows = []
    previous = currents[0]
    for index, amps in enumerate(currents):
        for step in range(31):
            time = index * hold + step * hold / 30
            rows.append((time, amps + (previous - amps) * math.exp(-(step * hold / 30) / 20e-9)))
        previous = amps
    return write_rows(path, rows[:len(rows) - cut])


def test_current_table(tmp_path):
    levels = [0.70, 0.80, 0.90]
    currents = [4.0e-6, 1.0e-6, 0.25e-6]
    table = RUN.current_table(staircase_wave(tmp_path / "table.txt", currents), levels)
    assert [volts for volts, _ in table] == levels
    for (_, amps), expected in zip(table, currents):
        assert amps == pytest.approx(expected, rel=1e-4)
    assert RUN.charge_at(table, 0.75) == pytest.approx(2.5e-6, rel=1e-4)


def test_current_table_failures(tmp_path):
    short = staircase_wave(tmp_path / "short.txt", [4e-6, 1e-6, 0.25e-6], cut=20)
    with pytest.raises(RUN.RunError, match="stops at"):
        RUN.current_table(short, [0.7, 0.8, 0.9])
    negative = staircase_wave(tmp_path / "negative.txt", [4e-6, -1e-9])
    with pytest.raises(RUN.RunError, match="no charge current"):
        RUN.current_table(negative, [0.7, 0.8])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1e-6\n1e-9 1.0e-6 extra\n")
    with pytest.raises(RUN.RunError, match="cannot parse"):
        RUN.current_table(garbled, [0.7])
    garbled.write_text("0 1e-6\n1e-9 1.0e-6 2.0e-6\n")
    with pytest.raises(RUN.RunError, match="expected 2 columns"):
        RUN.current_table(garbled, [0.7])
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.current_table(tmp_path / "absent.txt", [0.7])


def test_interpolate():
    assert RUN.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0) == pytest.approx(1.0)
    assert RUN.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 0.5) == pytest.approx(1.0)
    with pytest.raises(RUN.RunError, match="outside"):
        RUN.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


# ------------------------------------------------------------------------------
# Timing runs and fits
# ------------------------------------------------------------------------------

def test_timing_rows(tmp_path):
    path = tmp_path / "core.txt"
    path.write_text("# vctrl rst_fall trip_rise\n0.15 3.008e-07 4.805e-07\n1.1 3.008e-07 5.3958e-06\n")
    times = RUN.off_times(path)
    assert times[0.15] == pytest.approx(179.7e-9)
    assert times[1.1] == pytest.approx(5.095e-6)

    path.write_text("# vctrl rst_fall trip_rise\n0.15 3.008e-07 -1\n")
    with pytest.raises(RUN.RunError, match="no trip_rise"):
        RUN.off_times(path)
    path.write_text("# vctrl rst_fall trip_rise\n0.15 3.008e-07\n")
    with pytest.raises(RUN.RunError, match="expected 3 columns"):
        RUN.off_times(path)


def test_fit_ramp():
    capacitance, start = 2.24e-12, -0.4e-9
    points = [(amps, start + capacitance * RUN.VREF / amps) for amps in (6.9e-6, 3.5e-6, 0.22e-6)]
    for ordered in (points, points[::-1]):
        found = RUN.fit_ramp(ordered)
        assert found[0] == pytest.approx(capacitance, rel=1e-9)
        assert found[1] == pytest.approx(start, abs=1e-15)
    with pytest.raises(RUN.RunError, match="two runs"):
        RUN.fit_ramp(points[:1])
    with pytest.raises(RUN.RunError, match="one current"):
        RUN.fit_ramp([points[0], points[0]])
    with pytest.raises(RUN.RunError, match="C ="):
        RUN.fit_ramp([(6.9e-6, 5e-6), (0.22e-6, 100e-9)])


# ------------------------------------------------------------------------------
# Search and crossings
# ------------------------------------------------------------------------------

# Off-time rising exponentially, 10 % per mV from 300 ns at 0.76 V
def exponential(volts):
    return 300e-9 * math.exp(100 * (volts - 0.76))


def test_secant_step():
    start = (0.750, exponential(0.750))
    assert RUN.secant_step([start], 300e-9, 100) == pytest.approx(0.76, abs=1e-9)
    assert RUN.secant_step([start], 300e-9, 200) == pytest.approx(0.755, abs=1e-9)

    # two runs overrule a wrong gradient, in either order
    other = (0.770, exponential(0.770))
    for points in ([start, other], [other, start]):
        assert RUN.secant_step(points, 300e-9, 50) == pytest.approx(0.76, abs=1e-9)
    target = exponential(0.7655)
    assert RUN.secant_step([start, other, (0.769, exponential(0.769))], target, 50) \
        == pytest.approx(0.7655, abs=1e-9)

    with pytest.raises(RUN.RunError, match="does not rise"):
        RUN.secant_step([start], 300e-9, -100)
    with pytest.raises(RUN.RunError, match="no run"):
        RUN.secant_step([], 300e-9, 100)


def sweep_of(function, start=0.0, stop=1.0, step=0.001):
    count = round((stop - start) / step)
    return [(round(start + k * step, 6), function(start + k * step)) for k in range(count + 1)]


def test_crossing_and_gradient():
    sweep = sweep_of(exponential, 0.70, 0.80)
    assert RUN.crossing(sweep, 300e-9) == pytest.approx(0.76, abs=1e-7)
    assert RUN.crossing(sweep, exponential(0.7234)) == pytest.approx(0.7234, abs=1e-7)
    assert RUN.gradient_at(sweep, 0.7555) == pytest.approx(100, rel=1e-6)
    with pytest.raises(RUN.RunError, match="never reaches"):
        RUN.crossing(sweep, 1.0)
    with pytest.raises(RUN.RunError, match="does not cover"):
        RUN.gradient_at(sweep, 0.9)


def plateau(volts):
    """Off-time of the core's equation, V_T 0.6 V, full diversion at 0.9 V."""
    u = min(max((volts - 0.6) / 0.3, 0.0), 1.0) ** 2
    return 2e-12 * 0.5 / (0.2e-6 * (31 - 30 * u)) + 20e-9


def test_summary():
    sweep = sweep_of(plateau, 0.0, 1.8)
    found = RUN.summary(sweep)
    assert found["drops"] == 0
    expected = (math.sqrt((31 - 5e-6 / 2.48e-6) / 30) - math.sqrt((31 - 5e-6 / 0.38e-6) / 30)) * 0.3
    assert found["span_mv"] == pytest.approx(expected * 1e3, abs=0.05)
    assert found["t015_ns"] == pytest.approx(plateau(0.15) * 1e9)
    assert found["t110_us"] == pytest.approx(plateau(1.1) * 1e6)

    # a fall of 0.2 % is a drop, one of 0.05 % is not
    dropped = [(volts, toff * (0.998 if volts == 0.5 else 1.0)) for volts, toff in sweep]
    assert RUN.summary(dropped)["drops"] == 1
    nudged = [(volts, toff * (0.9995 if volts == 0.5 else 1.0)) for volts, toff in sweep]
    assert RUN.summary(nudged)["drops"] == 0

    missed = [(volts, -1.0 if volts == 1.0 else toff) for volts, toff in sweep]
    with pytest.raises(RUN.RunError, match="without a trip"):
        RUN.summary(missed)
    with pytest.raises(RUN.RunError, match="no point at 0.150"):
        RUN.summary([point for point in sweep if point[0] != 0.15])


# ------------------------------------------------------------------------------
# Parameter files and typical values
# ------------------------------------------------------------------------------

def test_read_params():
    params = RUN.read_params(CASES / "params_square.txt")
    assert params["capacitance"] == 2e-12
    assert params["start_delay"] == -1e-9
    assert params["delay"][0] == (1e5, 60e-9)
    assert params["current"][2] == (0.7, 4.76e-6)

    with pytest.raises(RUN.RunError, match="current takes 2 values"):
        RUN.read_params(CASES / "params_garbled.txt")
    with pytest.raises(RUN.RunError, match="missing capacitance"):
        RUN.read_params(CASES / "params_no_capacitance.txt")


def test_write_params_round_trip(tmp_path):
    path = tmp_path / "core.params"
    RUN.write_params(path, 2.24e-12, -0.39e-9, 12.6e-9, [(3.0e6, 17.7e-9), (1e5, 55.7e-9)],
                     [(0.0, 6.88e-6), (0.8, 2.6e-6), (1.8, 0.22e-6)])
    params = RUN.read_params(path)
    assert params["capacitance"] == pytest.approx(2.24e-12)
    assert [slope for slope, _ in params["delay"]] == [1e5, 3.0e6]
    assert params["current"][1] == (0.8, 2.6e-6)


def test_write_typical(tmp_path):
    model = tmp_path / "model.sv"
    model.write_text("module m;\n" + RUN.TYPICAL_BEGIN + "    old\n" + RUN.TYPICAL_END + "endmodule\n")
    RUN.write_typical(CASES / "params_square.txt", model)
    text = model.read_text()
    assert "old" not in text
    assert "        capacitance = 2.000000e-12;" in text
    assert text.count("add_current(") == 6 and text.count("add_delay(") == 3

    model.write_text("module m;\nendmodule\n")
    with pytest.raises(RUN.RunError, match="no single typical"):
        RUN.write_typical(CASES / "params_square.txt", model)


def test_typical_keeps_every_second_millivolt():
    params = {"vref": 0.5, "capacitance": 2e-12, "start_delay": 0.0, "trip_fall": 1e-9,
              "delay": [(1e6, 2e-8)],
              "current": [(round(0.600 + 0.001 * k, 3), 1e-6) for k in range(11)]}
    lines = [line for line in RUN.typical_function(params).splitlines() if "add_current" in line]
    assert [line.split("(")[1].split(",")[0] for line in lines] == \
        ["0.600", "0.602", "0.604", "0.606", "0.608", "0.610"]


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------

def expected_delay(delays, slope):
    delays = sorted(delays)
    if slope <= delays[0][0]:
        return delays[0][1]
    if slope >= delays[-1][0]:
        return delays[-1][1]
    for (low, low_delay), (high, high_delay) in zip(delays, delays[1:]):
        if slope <= high:
            x, x_low, x_high = (1 / math.sqrt(value) for value in (slope, low, high))
            return low_delay + (x - x_low) * (high_delay - low_delay) / (x_high - x_low)
    raise AssertionError("slope outside the table")


def expected_off_time(params, volts):
    table = params["current"]
    amps = RUN.interpolate([point[0] for point in table], [point[1] for point in table], volts)
    start = params["start_delay"]
    return start + params["capacitance"] * params["vref"] / amps \
        + expected_delay(params["delay"], amps / params["capacitance"])


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
@pytest.mark.parametrize("case", ["params_flat.txt", "params_square.txt"])
def test_model_off_time(tmp_path, case):
    params = RUN.read_params(CASES / case)
    sweep = RUN.run_model(tmp_path, CASES / case, 1.8, "sweep")
    assert len(sweep) == 1801
    for volts in (0.0, 0.15, 0.65, 0.75, 0.8, 0.85, 1.1, 1.8):
        assert RUN.at_level(sweep, volts) == pytest.approx(expected_off_time(params, volts),
                                                           abs=3e-12)


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_model_refuses_bad_params(tmp_path):
    with pytest.raises(RUN.RunError, match="vvp failed"):
        RUN.run_model(tmp_path, CASES / "params_no_capacitance.txt", 1.8, "sweep")
    with pytest.raises(RUN.RunError, match="vvp failed"):
        RUN.run_model(tmp_path, CASES / "params_garbled.txt", 1.8, "sweep")


# The built-in values must give the parameter file's own off-time.
@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_model_typical_values(tmp_path):
    sweep = RUN.run_model(tmp_path, "", 1.8, "typical")
    assert 150e-9 < RUN.at_level(sweep, 0.15) < 220e-9
    assert RUN.at_level(sweep, 1.1) > 3.5e-6
    assert RUN.summary(sweep)["drops"] == 0


@pytest.mark.skipif(not ICARUS, reason="Icarus is not installed")
def test_model_reset_and_power_down(tmp_path):
    binary = tmp_path / "reset_case.vvp"
    params = CASES / "params_step.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-DCASE_PARAMS=\"{params}\"",
                    str(RUN.MODEL), str(CASES / "reset_case.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "failures = 0" in done.stdout, done.stdout
