# ==============================================================================
# test_model_run.py  Tests of the model bench and the core model
# ==============================================================================

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "model"
TT     = ROOT / "model" / "weimod_core_tt.params"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUN     = load(ROOT / "benches" / "model_run.py")
TYPICAL = load(ROOT / "scripts" / "model_typical.py")
SUMMARY = load(ROOT / "scripts" / "model_summary.py")

def interpolate(xs, ys, x):
    """Linear interpolation in increasing xs."""
    for low, high in zip(range(len(xs) - 1), range(1, len(xs))):
        if xs[low] <= x <= xs[high]:
            return ys[low] + (x - xs[low]) / (xs[high] - xs[low]) * (ys[high] - ys[low])
    raise ValueError(f"{x} lies outside {xs[0]} .. {xs[-1]}")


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


def test_table_control():
    lines = RUN.table_control([0.7, 0.8], "table_1")
    assert sum(line.startswith("tran ") for line in lines) == 2 * len(RUN.RAMP_LEVELS)
    assert lines.count("alter vvctrl dc = 0.800000") == len(RUN.RAMP_LEVELS)
    assert 'echo "0.800000 $&amps" >> table_1_5.txt' in lines


def table_file(path, levels, currents):
    path.write_text("# vctrl amps\n" + "".join(f"{level:.6f} {amps:.6e}\n"
                                               for level, amps in zip(levels, currents)))
    return path


def test_current_table(tmp_path):
    levels = [0.70, 0.80, 0.90]
    ramps = (0.0, 0.25, 0.5)
    currents = {0.0: [4.0e-6, 1.0e-6, 0.25e-6], 0.25: [3.9e-6, 0.9e-6, 0.22e-6], 0.5: [3.5e-6, 0.6e-6, 0.2e-6]}
    for index, ramp in enumerate(ramps):
        table_file(tmp_path / f"table_{index}.txt", levels, currents[ramp])
    table = RUN.current_table(tmp_path / "table", levels, ramps)
    assert [volts for volts, _ in table] == levels
    for row, (_, amps) in enumerate(table):
        for column, ramp in enumerate(ramps):
            assert amps[column] == pytest.approx(currents[ramp][row], rel=1e-4)

    (tmp_path / "table_2.txt").unlink()
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.current_table(tmp_path / "table", levels, ramps)


def test_current_table_failures(tmp_path):
    short = table_file(tmp_path / "short.txt", [0.7, 0.8], [4e-6, 1e-6])
    with pytest.raises(RUN.RunError, match="2 levels, not the 3"):
        RUN.current_column(short, [0.7, 0.8, 0.9])
    with pytest.raises(RUN.RunError, match="not the 2"):
        RUN.current_column(short, [0.7, 0.9])
    failed = table_file(tmp_path / "failed.txt", [0.7, 0.8], [4e-6, -1])
    with pytest.raises(RUN.RunError, match="no charge current at 0.800"):
        RUN.current_column(failed, [0.7, 0.8])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.7 1e-6\n0.8 1.0e-6x\n")
    with pytest.raises(RUN.RunError, match="cannot parse"):
        RUN.current_column(garbled, [0.7, 0.8])
    garbled.write_text("0.7 1e-6\n0.8 1.0e-6 2.0e-6\n")
    with pytest.raises(RUN.RunError, match="expected 2 columns"):
        RUN.current_column(garbled, [0.7, 0.8])
    garbled.write_text("0.7 1e-6\n0.8 nan\n")
    with pytest.raises(RUN.RunError, match="not a number"):
        RUN.current_column(garbled, [0.7, 0.8])
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.current_column(tmp_path / "absent.txt", [0.7])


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


def test_delay_run():
    for slope in RUN.DELAY_SLOPES:
        ramp, rst, stop, times = RUN.delay_run(slope, 1.8)
        assert all(later[0] - earlier[0] > 1e-12 for earlier, later in zip(ramp, ramp[1:]))
        assert ramp[0][1] >= -RUN.RAMP_LEAD - 1e-12
        assert interpolate([time for time, _ in ramp], [level for _, level in ramp], RUN.RST_FALL) \
            == pytest.approx(0.0, abs=1e-9)
        assert times == pytest.approx([RUN.RST_FALL + level / slope for level in RUN.RAMP_LEVELS])
        reset = RUN.RST_FALL + RUN.VREF / slope + RUN.DELAY_AFTER
        assert rst == [(0, 0.0), (reset, 0.0), (reset + RUN.RESET_EDGE, 1.8)]
        assert ramp[-1] == (pytest.approx(reset + RUN.RESET_EDGE), 0.0)
        assert stop == pytest.approx(reset + RUN.FALL_AFTER)
    ramp, _, _, _ = RUN.delay_run(6.4e6, 1.8)
    assert [level for _, level in ramp] == pytest.approx([-0.1, -0.1, 1.8, 1.8, 0.0])
    ramp, _, _, _ = RUN.delay_run(0.05e6, 1.8)
    assert [level for _, level in ramp] == pytest.approx([-0.015, 0.52, 0.0])


def test_delay_control():
    lines = RUN.delay_control([1e6, 2e6], 1.8, "delay_1.txt")
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert sum(line.startswith("alter @vrst[pwl]") for line in lines) == 2
    assert "meas tran amps_5 find i(vramp) at=8e-07" in lines
    assert lines[1] == 'echo "# slope trip_rise rst_rise trip_fall amps_0 amps_1 amps_2 amps_3 amps_4 amps_5" > delay_1.txt'


def delay_file(path, rows):
    path.write_text("# slope trip_rise rst_rise trip_fall amps_0 .. amps_5\n"
                    + "".join(" ".join(f"{value:.12g}" for value in row) + "\n" for row in rows))
    return path


# A ramp node of 2 pF rising to 2.2 pF at 0.5 V, 6 uA held at every level
def driven_row(slope, delay=20e-9):
    farads = [2e-12 + 0.4e-12 * level for level in RUN.RAMP_LEVELS]
    crossing = RUN.RST_FALL + RUN.VREF / slope
    rst_rise = crossing + RUN.DELAY_AFTER + 0.6e-9
    return [slope, crossing + delay, rst_rise, rst_rise + 12e-9] + [6e-6 - c * slope for c in farads]


def test_delay_rows_and_fits(tmp_path):
    paths = [delay_file(tmp_path / "delay_1.txt", [driven_row(4e6), driven_row(1e6, 30e-9)]),
             delay_file(tmp_path / "delay_2.txt", [driven_row(2e6, 25e-9)])]
    rows = RUN.delay_rows(paths)
    assert [slope for slope, _, _ in rows] == [1e6, 2e6, 4e6]
    delays = RUN.delays_of(rows)
    assert [slope for slope, _ in delays] == [1e6, 2e6, 4e6]
    assert [delay for _, delay in delays] == pytest.approx([30e-9, 25e-9, 20e-9], abs=1e-13)
    farads, each = RUN.capacitances([6e-6] * len(RUN.RAMP_LEVELS), rows)
    expected = [2e-12 + 0.4e-12 * level for level in RUN.RAMP_LEVELS]
    assert farads == pytest.approx(expected, rel=1e-9)
    assert [slope for slope, _ in each] == [1e6, 2e6, 4e6]
    assert all(row == pytest.approx(expected, rel=1e-9) for _, row in each)
    assert RUN.trip_fall_of(rows) == pytest.approx(12e-9)


def test_delay_rows_failures(tmp_path):
    path = tmp_path / "delay.txt"
    early = driven_row(1e6)
    early[1] = 1e-7
    delay_file(path, [early])
    with pytest.raises(RUN.RunError, match="before the ramp reaches"):
        RUN.delays_of(RUN.delay_rows([path]))
    missed = driven_row(1e6)
    missed[3] = -1
    delay_file(path, [missed])
    with pytest.raises(RUN.RunError, match="no trip_fall"):
        RUN.delay_rows([path])
    missed = driven_row(1e6)
    missed[6] = -1
    delay_file(path, [missed])
    with pytest.raises(RUN.RunError, match="no current at 0.2 V"):
        RUN.delay_rows([path])
    late = driven_row(1e6)
    late[1] = late[2] + 1e-9
    delay_file(path, [late])
    with pytest.raises(RUN.RunError, match="does not rise before rst"):
        RUN.delay_rows([path])
    delay_file(path, [driven_row(1e6)[:-1]])
    with pytest.raises(RUN.RunError, match="expected 10 columns"):
        RUN.delay_rows([path])
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.delay_rows([tmp_path / "absent.txt"])
    with pytest.raises(RUN.RunError, match="no ramp capacitance at 0.0 V"):
        RUN.capacitances([1e-6] * len(RUN.RAMP_LEVELS), [(1e6, {}, [2e-6] * len(RUN.RAMP_LEVELS))])


# 0.2 uA throughout, and -1.5 fC as rst falls at 300.6 ns
def test_start_charge(tmp_path):
    first, last = RUN.RST_FALL - RUN.START_WINDOW[0], RUN.RST_FALL + RUN.START_WINDOW[1]
    path = tmp_path / "start.txt"
    path.write_text(f"# rst_fall before after charge\n300.6e-9 0.2e-6 0.2e-6 {0.2e-6 * (last - first) - 1.5e-15!r}\n")
    assert RUN.start_charge(path) == pytest.approx(-1.5e-15, abs=1e-21)

    path.write_text("# rst_fall before after charge\n300.6e-9 0.2e-6 0.21e-6 2e-14\n")
    with pytest.raises(RUN.RunError, match="current moves"):
        RUN.start_charge(path)
    path.write_text("# rst_fall before after charge\n-1 0.2e-6 0.2e-6 2e-14\n")
    with pytest.raises(RUN.RunError, match="no fall of rst"):
        RUN.start_charge(path)
    path.write_text("# rst_fall before after charge\n300.6e-9 0.2e-6 0.2e-6\n")
    with pytest.raises(RUN.RunError, match="expected 4 columns"):
        RUN.start_charge(path)


def test_start_control():
    lines = RUN.start_control(1.8, "start.txt")
    assert "alter vvctrl dc = 1.800000" in lines
    assert "meas tran charge integ i(vramp) from=2.8e-07 to=4e-07" in lines


def test_ramp_core():
    lines = RUN.ramp_core()
    assert lines[1] == ".subckt weimod_core_ramp vdd vss vctrl ibias vref pd rst trip ramp"
    assert lines[-1] == ".ends weimod_core_ramp"
    core = RUN.CORE.read_text()
    assert [line for line in lines[2:-1] if line.startswith("cwramp")] == \
        [line for line in core.splitlines() if line.startswith("cwramp")]
    with pytest.raises(RUN.RunError, match="2 definitions"):
        RUN.ramp_core(CASES / "core_two.spice")
    with pytest.raises(RUN.RunError, match="no inner node ramp"):
        RUN.ramp_core(CASES / "core_no_ramp.spice")
    with pytest.raises(RUN.RunError, match="cannot read"):
        RUN.ramp_core(CASES / "absent.spice")


def test_balanced():
    parts = RUN.balanced([1, 2, 3, 4, 5, 6], float, 3)
    assert sorted(sum(part) for part in parts) == [7, 7, 7]
    assert all(part == sorted(part) for part in parts)
    assert RUN.balanced([5], float, 3) == [[5]]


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


def test_worst_error():
    model = sweep_of(plateau, 0.0, 1.8)
    transistors = [(0.15, plateau(0.15) * 1.01), (0.8, plateau(0.8) * 0.97), (1.1, plateau(1.1))]
    for points in (transistors, transistors[::-1]):
        error, where = RUN.worst_error(model, points)
        assert where == 0.8
        assert error == pytest.approx(3 / 0.97, rel=1e-9)
    with pytest.raises(RUN.RunError, match="no transistor off-time"):
        RUN.worst_error(model, [(0.8, -1.0)])
    with pytest.raises(RUN.RunError, match="no point at 1.900"):
        RUN.worst_error(model, [(1.9, 5e-6)])
    with pytest.raises(RUN.RunError, match="no transistor sweep"):
        RUN.worst_error(model, [])


# ------------------------------------------------------------------------------
# Parameter files, typical values and the sweep summary
# ------------------------------------------------------------------------------

def test_read_params():
    params = TYPICAL.read_params(CASES / "params_ramp.txt")
    assert params["start_volts"] == -2e-3 and params["trip_fall"] == 3e-9
    assert params["level"][1] == (0.25, 2.3e-12)
    assert params["delay"][0] == (1e5, 60e-9)
    assert params["current"][1] == (0.7, [5e-6, 4.5e-6, 3e-6])

    with pytest.raises(TYPICAL.RunError, match="current takes 3 values"):
        TYPICAL.read_params(CASES / "params_garbled.txt")
    with pytest.raises(TYPICAL.RunError, match="current before the ramp levels"):
        TYPICAL.read_params(CASES / "params_no_levels.txt")
    with pytest.raises(TYPICAL.RunError, match="cannot read"):
        TYPICAL.read_params(CASES / "absent.txt")


def test_write_params_round_trip(tmp_path):
    path = tmp_path / "core.params"
    written = {"vref": 0.5, "start_volts": -0.3e-3, "trip_fall": 12.6e-9,
               "level": [(0.0, 2.34e-12), (0.5, 2.19e-12)],
               "delay": [(3.0e6, 17.7e-9), (1e5, 55.7e-9)],
               "current": [(0.0, [6.88e-6, 6.87e-6]), (0.8, [2.6e-6, 2.5e-6]), (1.8, [0.22e-6, 0.21e-6])]}
    RUN.write_params(path, written, "tt")
    assert path.read_text().splitlines()[0].startswith("# weimod_core_model parameters at tt, written by ")
    params = TYPICAL.read_params(path)
    assert params["start_volts"] == pytest.approx(-0.3e-3)
    assert params["level"] == [(0.0, 2.34e-12), (0.5, 2.19e-12)]
    assert [slope for slope, _ in params["delay"]] == [1e5, 3.0e6]
    assert params["current"][1] == (0.8, [2.6e-6, 2.5e-6])


def test_write_typical(tmp_path):
    model = tmp_path / "model.sv"
    model.write_text("module m;\n" + TYPICAL.TYPICAL_BEGIN + "    old\n" + TYPICAL.TYPICAL_END + "endmodule\n")
    TYPICAL.write_typical(CASES / "params_ramp.txt", "a test run", model)
    text = model.read_text()
    assert "old" not in text
    assert "    // Generated by scripts/model_typical.py from\n    // tests/cases/model/params_ramp.txt, a test run. Do not edit.\n" in text
    assert "        start_volts = -2.000000e-03;" in text
    assert "        add_level(0.250, 2.300000e-12);" in text
    assert text.count("add_current(") == 4 and text.count("add_delay(") == 2
    assert "row_amps[2] = 3.000000e-06; add_current(0.700);" in text

    model.write_text("module m;\nendmodule\n")
    with pytest.raises(TYPICAL.RunError, match="no single typical"):
        TYPICAL.write_typical(CASES / "params_ramp.txt", "a test run", model)


# The model's typical values are the generator's output for the committed
# parameter file of the model bench at tt, which that bench wrote.
def test_typical_values_are_the_tt_run():
    text = TYPICAL.TYPICAL.read_text()
    assert TYPICAL.read_params(TT)
    assert TT.read_text().splitlines()[0] == \
        "# weimod_core_model parameters at tt, written by benches/model_run.py from its block runs"
    block = text.split(TYPICAL.TYPICAL_BEGIN)[1].split(TYPICAL.TYPICAL_END)[0]
    assert block.startswith("    // Generated by scripts/model_typical.py from model/weimod_core_tt.params,\n")
    assert block.endswith(TYPICAL.typical_function(TYPICAL.read_params(TT)))


def test_summary_lines(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_rows(folder / "model_sweep.txt", sweep_of(plateau, 0.0, 1.8))
    lines = SUMMARY.summary_lines([folder / "model_sweep.txt"])
    assert lines[1].split()[:2] == ["tt", "yes"]
    assert float(lines[1].split()[3]) == pytest.approx(plateau(0.15) * 1e9, abs=0.05)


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


def piece_value(levels, values, volts):
    return interpolate(list(levels), values, min(max(volts, levels[0]), levels[-1]))


def ramp_time(levels, farads, amps, first, last, intervals=2000):
    """C dV/dt = I from first to last, Simpson's rule on each piece between
    levels, C and I held beyond the ends."""
    edges = sorted({first, last, *[level for level in levels if first < level < last]})
    total = 0.0
    for low, high in zip(edges, edges[1:]):
        width = (high - low) / intervals
        for k in range(intervals + 1):
            volts = low + k * width
            weight = 1 if k in (0, intervals) else (4 if k % 2 else 2)
            total += weight * piece_value(levels, farads, volts) / piece_value(levels, amps, volts) * width / 3
    return total


def test_ramp_time():
    levels, farads = (0.0, 0.5), [2e-12, 2e-12]
    assert ramp_time(levels, farads, [5e-6, 5e-6], 0.0, 0.5) == pytest.approx(200e-9, rel=1e-9)
    assert ramp_time(levels, farads, [5e-6, 5e-6], -0.01, 0.5) == pytest.approx(204e-9, rel=1e-9)
    # I falling linearly from 6 to 4 uA: t = C / slope ln(6 / 4)
    expected = 2e-12 * 0.5 / 2e-6 * math.log(1.5)
    assert ramp_time(levels, farads, [6e-6, 4e-6], 0.0, 0.5) == pytest.approx(expected, rel=1e-7)


def expected_off_time(params, volts):
    table = params["current"]
    levels = [volts for volts, _ in params["level"]]
    farads = [farads for _, farads in params["level"]]
    amps = [interpolate([row[0] for row in table], [row[1][k] for row in table], volts)
            for k in range(len(levels))]
    ramp = ramp_time(levels, farads, amps, params["start_volts"], params["vref"])
    slope = piece_value(levels, amps, params["vref"]) / piece_value(levels, farads, params["vref"])
    return ramp + expected_delay(params["delay"], slope)


@pytest.mark.parametrize("case", ["params_flat.txt", "params_square.txt", "params_ramp.txt"])
def test_model_off_time(tmp_path, case):
    params = TYPICAL.read_params(CASES / case)
    sweep = RUN.run_model(tmp_path, CASES / case, 1.8, "sweep")
    assert len(sweep) == 1801
    for volts in (0.0, 0.15, 0.65, 0.75, 0.8, 0.85, 1.1, 1.8):
        assert RUN.at_level(sweep, volts) == pytest.approx(expected_off_time(params, volts),
                                                           abs=3e-12)


def test_model_refuses_bad_params(tmp_path):
    with pytest.raises(RUN.RunError, match="vvp failed"):
        RUN.run_model(tmp_path, CASES / "params_no_levels.txt", 1.8, "sweep")
    with pytest.raises(RUN.RunError, match="vvp failed"):
        RUN.run_model(tmp_path, CASES / "params_garbled.txt", 1.8, "sweep")


def test_model_typical_values(tmp_path):
    typical = RUN.run_model(tmp_path, "", 1.8, "typical")
    assert typical == RUN.run_model(tmp_path, TT, 1.8, "tabled")
    assert RUN.summary(typical)["drops"] == 0


def test_model_reset_and_power_down(tmp_path):
    binary = tmp_path / "reset_case.vvp"
    params = CASES / "params_step.txt"
    subprocess.run(["iverilog", "-g2012", "-I", str(RUN.MODEL.parent), "-o", str(binary), f"-DCASE_PARAMS=\"{params}\"",
                    str(RUN.MODEL), str(CASES / "reset_case.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "failures = 0" in done.stdout, done.stdout
