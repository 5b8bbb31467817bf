# ==============================================================================
# test_measure.py  Tests of the Weimod off-time measurements
# ==============================================================================

import bisect
import contextlib
import importlib.util
import io
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "weimod_measure.py"
CASES  = ROOT / "tests" / "cases" / "measure"

VDD    = 1.8
EDGE   = 1e-9
ON     = 1e-6
CAP    = 2e-12
VREF   = 0.5
I2     = 0.222e-6


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

SPEC = importlib.util.spec_from_file_location("weimod_measure", SCRIPT)
MODULE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(MODULE)


# Commands run in-process to keep the suite fast. The script itself is
# started as a process only where the exit status of python3 is the point.
def run(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            status = MODULE.main([str(arg) for arg in args])
        except SystemExit as exc:
            status = exc.code
    return SimpleNamespace(returncode=status, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def measure(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return figures_of(result.stdout)


def assert_fails(*args):
    result = run(*args)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
    assert "=" not in result.stdout
    return result.stderr


# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------

def square_law(vctrl):
    # Below threshold the square law carries no current, so the overdrive is
    # clipped at zero before it is squared.
    u = min(max(vctrl - 0.6, 0.0) / 0.36, 1.0) ** 2
    return CAP * VREF / (I2 * (31 - 30 * u))


def square_law_vctrl(toff):
    u = (31 - CAP * VREF / (I2 * toff)) / 30
    return 0.6 + 0.36 * math.sqrt(u)


def square_table(step=0.005, low=0.0, high=1.2):
    count = round((high - low) / step)
    return [(low + index * step, square_law(low + index * step)) for index in range(count + 1)]


def write_table(path, points, header=True):
    lines = ["vctrl toff"] if header else []
    lines += [f"{vctrl:.6f} {toff:.9e}" for vctrl, toff in points]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(tmp_path, points, *options):
    return measure("sweep", write_table(tmp_path / "sweep.txt", points), *options)


def test_span_matches_square_law(tmp_path):
    figures = sweep(tmp_path, square_table())
    span = (square_law_vctrl(2.5e-6) - square_law_vctrl(400e-9)) * 1e3
    floor = square_law(0.0)
    plateau = square_law(1.2)

    assert figures["span_mv"] == pytest.approx(span, abs=0.5)
    assert figures["floor_ns"] == pytest.approx(floor * 1e9, rel=1e-6)
    assert figures["plateau_us"] == pytest.approx(plateau * 1e6, rel=1e-6)
    assert figures["vt_v"] == pytest.approx(square_law_vctrl(1.05 * floor), abs=1e-3)
    assert figures["vfull_v"] == pytest.approx(square_law_vctrl(0.95 * plateau), abs=1e-3)
    assert figures["overdrive_v"] == pytest.approx(figures["vfull_v"] - figures["vt_v"], abs=1e-5)
    assert figures["t015_ns"] == pytest.approx(floor * 1e9, rel=1e-6)
    assert figures["t110_us"] == pytest.approx(plateau * 1e6, rel=1e-6)
    assert (figures["drops"], figures["misses"], figures["wide_steps"]) == (0, 0, 0)


def test_swapped_levels_fail(tmp_path):
    path = write_table(tmp_path / "sweep.txt", square_table())
    assert_fails("sweep", path, "--low", "2.5e-6", "--high", "400e-9")


def test_other_levels_move_the_span(tmp_path):
    figures = sweep(tmp_path, square_table(), "--low", "300e-9", "--high", "1e-6")
    span = (square_law_vctrl(1e-6) - square_law_vctrl(300e-9)) * 1e3
    assert figures["span_mv"] == pytest.approx(span, abs=0.5)


def test_header_is_optional(tmp_path):
    bare = write_table(tmp_path / "bare.txt", square_table(), header=False)
    assert measure("sweep", bare) == sweep(tmp_path, square_table())


@pytest.mark.parametrize("factor, drops", [(0.998, 1), (0.9995, 0), (1.002, 0), (1.0005, 0)])
def test_drops_on_last_step(tmp_path, factor, drops):
    points = square_table()
    vctrl, toff = points[-1]
    points[-1] = (vctrl, toff * factor)
    figures = sweep(tmp_path, points)
    assert figures["drops"] == drops
    assert figures["plateau_us"] == pytest.approx(toff * factor * 1e6, rel=1e-6)


def test_dip_counts_once(tmp_path):
    points = square_table()
    vctrl, toff = points[-20]
    points[-20] = (vctrl, toff * 0.998)
    assert sweep(tmp_path, points)["drops"] == 1


@pytest.mark.parametrize("marks", [("-1", "-1"), ("0", "-1e-9")])
def test_misses(tmp_path, marks):
    lines = ["vctrl toff"]
    for vctrl, toff in square_table():
        if round(vctrl, 6) == 0.1:
            toff = marks[0]
        elif round(vctrl, 6) == 0.3:
            toff = marks[1]
        lines.append(f"{vctrl:.6f} {toff}")
    path = tmp_path / "misses.txt"
    path.write_text("\n".join(lines) + "\n")

    figures = measure("sweep", path)
    assert figures["misses"] == 2
    assert figures["drops"] == 0
    assert figures["span_mv"] == sweep(tmp_path, square_table())["span_mv"]


@pytest.mark.parametrize("mark", ["nan", "-nan", "NaN"])
def test_nan_offtime_fails(tmp_path, mark):
    lines = ["vctrl toff"] + [f"{vctrl:.6f} {mark if index == 40 else toff}"
                              for index, (vctrl, toff) in enumerate(square_table())]
    path = tmp_path / "nan.txt"
    path.write_text("\n".join(lines) + "\n")
    assert "non-finite" in assert_fails("sweep", path)


@pytest.mark.parametrize("after", [0.998, 0.9995])
def test_drop_across_a_miss(tmp_path, after):
    points = square_table()
    index = len(points) - 20
    points[index] = (points[index][0], -1.0)
    points[index + 1] = (points[index + 1][0], points[index - 1][1] * after)
    figures = sweep(tmp_path, points)
    assert figures["misses"] == 1
    assert figures["drops"] == (1 if after < 1 - 1e-3 else 0)


def test_miss_at_a_crossing_fails(tmp_path):
    points = square_table()
    index = next(index for index, (_, toff) in enumerate(points) if toff >= 400e-9)
    points[index - 1] = (points[index - 1][0], -1.0)
    assert "missed point" in assert_fails("sweep", write_table(tmp_path / "sweep.txt", points))


def test_wide_steps(tmp_path):
    points = square_table(step=0.01)
    assert sweep(tmp_path, points)["wide_steps"] == 0
    assert sweep(tmp_path, points, "--step-max", "0.0099")["wide_steps"] == len(points) - 1

    del points[100:102]
    assert sweep(tmp_path, points)["wide_steps"] == 1


def test_probes_outside_the_table_are_left_out(tmp_path):
    figures = sweep(tmp_path, square_table(low=0.2, high=1.0))
    assert "t015_ns" not in figures and "t110_us" not in figures
    assert figures["floor_ns"] == pytest.approx(square_law(0.2) * 1e9, rel=1e-6)


def test_vctrl_must_rise(tmp_path):
    points = square_table()
    points[10], points[11] = points[11], points[10]
    assert_fails("sweep", write_table(tmp_path / "sweep.txt", points))


def test_three_point_table(tmp_path):
    figures = sweep(tmp_path, [(0.0, 100e-9), (1.0, 1.6e-6), (2.0, 10e-6)], "--step-max", "1.5")
    high = 1.0 + math.log(2.5 / 1.6) / math.log(10 / 1.6)
    assert figures["span_mv"] == pytest.approx((high - 0.5) * 1e3, rel=1e-6)
    assert figures["vt_v"] == pytest.approx(5 / 1500, rel=1e-6)
    assert figures["vfull_v"] == pytest.approx(1 + 7.9 / 8.4, rel=1e-6)
    assert figures["t015_ns"] == pytest.approx(325, rel=1e-6)
    assert figures["t110_us"] == pytest.approx(2.44, rel=1e-6)
    assert figures["wide_steps"] == 0


def test_coarse_case_measures():
    figures = measure("sweep", CASES / "sweep_coarse.txt")
    assert figures["misses"] == 0
    assert figures["floor_ns"] == pytest.approx(145)
    assert figures["plateau_us"] == pytest.approx(4.5)


def test_script_exit_status():
    good = run_script("sweep", CASES / "sweep_coarse.txt")
    assert good.returncode == 0, good.stderr
    assert figures_of(good.stdout) == figures_of(run("sweep", CASES / "sweep_coarse.txt").stdout)

    for args in (("sweep", CASES / "absent.txt"), ("sweep", CASES / "sweep_never_high.txt"),
                 ("sweep", CASES / "sweep_coarse.txt", "--bogus")):
        bad = run_script(*args)
        assert bad.returncode == 1
        assert bad.stderr.startswith("error:")
        assert bad.stdout == ""


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "sweep_garbled.txt",
                                  "sweep_one_column.txt", "sweep_never_high.txt"])
def test_sweep_errors(name):
    assert_fails("sweep", CASES / name)


def test_low_level_already_exceeded(tmp_path):
    points = [(vctrl, toff) for vctrl, toff in square_table() if vctrl >= 0.9]
    assert_fails("sweep", write_table(tmp_path / "sweep.txt", points))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def bench(periods, start=0.0):
    """Gate and vctrl corners for (toff, vctrl, drift) periods, plus off-time edges."""
    gate = [(start, VDD)]
    vctrl = [(start, periods[0][1])]
    edges = []
    time = start
    for toff, level, drift in periods:
        middle = time + ON / 2
        vctrl += [(middle, vctrl[-1][1]), (middle + 10 * EDGE, level)]
        time += ON
        gate += [(time, VDD), (time + EDGE, 0.0), (time + toff, 0.0), (time + toff + EDGE, VDD)]
        vctrl += [(time + EDGE, level), (time + toff, level + drift)]
        edges.append((time + EDGE / 2, time + toff + EDGE / 2))
        time += toff + EDGE
    gate.append((time + ON, VDD))
    vctrl.append((time + ON, vctrl[-1][1]))
    return gate, vctrl, edges


def inverted(corners):
    return [(time, VDD - value) for time, value in corners]


def sample(corners, times):
    stamps = [time for time, _ in corners]
    values = []
    for time in times:
        index = min(max(bisect.bisect_right(stamps, time), 1), len(corners) - 1)
        (before, low), (after, high) = corners[index - 1], corners[index]
        fraction = min(max((time - before) / (after - before), 0.0), 1.0)
        values.append(low + fraction * (high - low))
    return values


def write_wave(path, signals, singlescale=False, header=None):
    times = sorted({time for corners in signals for time, _ in corners})
    columns = [sample(corners, times) for corners in signals]
    lines = [header] if header else []
    for index, time in enumerate(times):
        values = [column[index] for column in columns]
        fields = [time] + values if singlescale else [x for value in values for x in (time, value)]
        lines.append(" ".join(f"{field:.12e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def listing(stdout):
    return [[float(field) for field in line[1:].split()]
            for line in stdout.splitlines()[1:] if line.startswith("#")]


OFFTIME_PERIODS = [(200e-9, 0.5, 0.0), (1e-6, 0.6, 0.0), (3e-6, 0.7, 2e-3)]


def test_offtimes_listing(tmp_path):
    gate, vctrl, edges = bench(OFFTIME_PERIODS)
    path = write_wave(tmp_path / "wave.txt", [gate, vctrl])
    result = run("offtimes", path, "--names", "gate,vctrl", "--vdd", VDD)
    assert result.returncode == 0, result.stderr

    rows = listing(result.stdout)
    assert figures_of(result.stdout) == {"count": 3}
    assert len(rows) == 3
    for row, (start, end), (toff, level, drift) in zip(rows, edges, OFFTIME_PERIODS):
        assert row[:3] == pytest.approx([start, end, toff], rel=1e-6)
        assert row[3] == pytest.approx(level, abs=1e-9)
        assert row[5] - row[4] == pytest.approx(drift, abs=1e-9)


def test_vctrl_bump_inside_an_offtime(tmp_path):
    gate, _, [(start, end)] = bench([(2e-6, 0.5, 0.0)])
    middle = (start + end) / 2
    vctrl = [(0.0, 0.5), (middle - 1e-7, 0.5), (middle, 0.502), (middle + 1e-7, 0.5), (gate[-1][0], 0.5)]
    path = write_wave(tmp_path / "bump.txt", [gate, vctrl])
    result = run("offtimes", path, "--names", "gate,vctrl", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    [row] = listing(result.stdout)
    assert row[3:] == pytest.approx([0.5, 0.5, 0.502], abs=1e-9)


def test_offtimes_of_an_inverted_gate(tmp_path):
    gate, vctrl, _ = bench(OFFTIME_PERIODS)
    path = write_wave(tmp_path / "wave.txt", [inverted(gate), vctrl])
    result = run("offtimes", path, "--names", "gate,vctrl", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"count": 2}
    assert [row[2] for row in listing(result.stdout)] == pytest.approx([ON + EDGE] * 2, rel=1e-6)


def test_offtimes_file_variants(tmp_path):
    gate, vctrl, _ = bench(OFFTIME_PERIODS)
    options = ("--vdd", VDD)
    plain = run("offtimes", write_wave(tmp_path / "plain.txt", [gate, vctrl]),
                "--names", "gate,vctrl", *options)
    named = run("offtimes", write_wave(tmp_path / "named.txt", [gate, vctrl],
                                       header="time v(gate) time v(vctrl)"),
                "--names", "gate,vctrl", *options)
    swapped = run("offtimes", write_wave(tmp_path / "swapped.txt", [vctrl, gate]),
                  "--names", "vctrl,gate", *options)
    single = write_wave(tmp_path / "single.txt", [gate, vctrl], singlescale=True,
                        header="time v(gate) v(vctrl)")
    scaled = run("offtimes", single, "--names", "gate,vctrl", "--singlescale", *options)

    assert plain.returncode == 0, plain.stderr
    assert "count = 3" in plain.stdout
    assert named.stdout == swapped.stdout == scaled.stdout == plain.stdout
    assert_fails("offtimes", single, "--names", "gate,vctrl", *options)


def test_time_columns_must_agree(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.8 0 0.5\n1e-6 1.8 1.1e-6 0.5\n")
    assert "disagree" in assert_fails("offtimes", path, "--names", "gate,vctrl", "--vdd", VDD)


def test_clean_wave_case_measures():
    result = run("offtimes", CASES / "wave_clean.txt", "--names", "gate,vctrl", "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"count": 1}
    assert listing(result.stdout)[0][2] == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "wave_garbled.txt",
                                  "wave_three_columns.txt"])
@pytest.mark.parametrize("command", [("offtimes",), ("topsweep", "--expect", "3")])
def test_wave_errors(name, command):
    assert_fails(command[0], CASES / name, *command[1:], "--names", "gate,vctrl", "--vdd", VDD)


def test_rundown(tmp_path):
    ramp = [(0.0, 0.0), (1e-6, 1.0), (2e-6, 0.98), (3e-6, 1.5), (4e-6, 1.49)]
    path = write_wave(tmp_path / "ramp.txt", [ramp])
    assert measure("rundown", path, "--signal", "ramp")["rundown_mv"] == pytest.approx(20)
    late = measure("rundown", path, "--signal", "ramp", "--after", 2.5e-6)["rundown_mv"]
    assert late == pytest.approx(10)

    rise = write_wave(tmp_path / "rise.txt", [[(0.0, 0.0), (1e-6, 1.0), (2e-6, 1.2)]])
    assert measure("rundown", rise, "--signal", "ramp") == {"rundown_mv": 0}
    assert_fails("rundown", path, "--signal", "ramp", "--after", 1e-5)


# ------------------------------------------------------------------------------
# Whole-circuit sweep
# ------------------------------------------------------------------------------

def staircase(table, drifting=()):
    """Three off-times a level: settling, the previous level's toff, then the true one."""
    periods = []
    previous = table[0][1]
    for index, (vctrl, toff) in enumerate(table):
        if index in drifting:
            periods += [(toff, vctrl, 1e-3)] * 3
        else:
            periods += [(toff, vctrl, 1e-3), (0.9 * previous, vctrl, 0.0), (toff, vctrl, 0.0)]
        previous = toff
    return periods


def topsweep(tmp_path, periods, expect):
    return topsweep_parts(tmp_path, [periods], [expect])


def topsweep_parts(tmp_path, parts, expects):
    paths = []
    for number, periods in enumerate(parts, 1):
        gate, vctrl, _ = bench(periods)
        paths.append(write_wave(tmp_path / f"top_{number}.txt", [gate, vctrl]))
    return ("topsweep", *paths, "--names", "gate,vctrl", "--vdd", VDD, "--expect", *expects)


def dealt(table, count):
    return [table[number::count] for number in range(count)]


def test_topsweep_matches_the_table(tmp_path):
    table = square_table()
    figures = measure(*topsweep(tmp_path, staircase(table), len(table)))
    reference = sweep(tmp_path, table)
    span = (square_law_vctrl(2.5e-6) - square_law_vctrl(400e-9)) * 1e3

    assert figures.pop("levels") == len(table)
    assert figures == pytest.approx(reference, rel=1e-6, abs=1e-9)
    assert figures["span_mv"] == pytest.approx(span, abs=0.5)


def test_topsweep_merges_parts(tmp_path):
    table = square_table()
    parts = dealt(table, 4)
    figures = measure(*topsweep_parts(tmp_path, [staircase(part) for part in parts],
                                      [len(part) for part in parts]))
    reference = sweep(tmp_path, table)

    assert figures.pop("levels") == len(table)
    assert figures == pytest.approx(reference, rel=1e-6, abs=1e-9)


def test_topsweep_parts_in_either_order(tmp_path):
    parts = [square_table(low=0.0, high=0.9), square_table(low=0.905, high=1.2)]
    forward = topsweep_parts(tmp_path, [staircase(part) for part in parts],
                             [len(part) for part in parts])
    figures = measure(*forward)
    files, options = forward[1:3], forward[3:-3]
    backward = measure("topsweep", *reversed(files), *options, "--expect",
                       len(parts[1]), len(parts[0]))
    assert backward == figures
    assert figures["levels"] == len(parts[0]) + len(parts[1])
    assert figures["drops"] == 0


def test_topsweep_drop_across_parts(tmp_path):
    table = square_table()
    index = next(index for index, (vctrl, _) in enumerate(table) if vctrl >= 0.9)
    table[index] = (table[index][0], 0.99 * table[index - 1][1])
    parts = dealt(table, 3)
    figures = measure(*topsweep_parts(tmp_path, [staircase(part) for part in parts],
                                      [len(part) for part in parts]))
    assert figures["drops"] == 1


def test_topsweep_fails_on_missing_levels(tmp_path):
    table = square_table()
    args = topsweep(tmp_path, staircase(table, drifting=(220, 221)), len(table) + 1)
    result = run(*args)
    assert result.returncode == 1
    assert "3 scheduled levels have no steady off-time" in result.stderr
    figures = figures_of(result.stdout)
    assert (figures["levels"], figures["misses"], figures["wide_steps"]) == (len(table) - 2, 3, 1)
    assert "more than" in assert_fails(*args[:-1], len(table) - 3)


def test_topsweep_fails_on_a_missing_level_in_one_part(tmp_path):
    parts = dealt(square_table(), 2)
    args = topsweep_parts(tmp_path, [staircase(parts[0]), staircase(parts[1], drifting=(5,))],
                          [len(parts[0]), len(parts[1])])
    result = run(*args)
    assert result.returncode == 1
    assert figures_of(result.stdout)["misses"] == 1


def test_topsweep_counts_each_part(tmp_path):
    parts = dealt(square_table(), 2)
    args = topsweep_parts(tmp_path, [staircase(part) for part in parts],
                          [len(parts[0]) - 1, len(parts[1]) + 1])
    assert "more than" in assert_fails(*args)
    assert "2 files" in assert_fails(*args[:-1])
    assert "at least 1" in assert_fails(*args[:-2], 0, len(parts[1]))


def test_topsweep_level_in_two_parts(tmp_path):
    table = square_table(step=0.05)
    parts = [table[:12], table[11:]]
    args = topsweep_parts(tmp_path, [staircase(part) for part in parts],
                          [len(part) for part in parts])
    assert "swept twice" in assert_fails(*args)


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "wave_garbled.txt",
                                  "wave_three_columns.txt"])
def test_topsweep_bad_part(tmp_path, name):
    table = square_table(step=0.05)
    gate, vctrl, _ = bench(staircase(table))
    good = write_wave(tmp_path / "good.txt", [gate, vctrl])
    for files in ((good, CASES / name), (CASES / name, good)):
        assert_fails("topsweep", *files, "--names", "gate,vctrl", "--vdd", VDD,
                     "--expect", len(table), 3)


def test_topsweep_keeps_the_last_offtime(tmp_path):
    table = [(0.0, 150e-9), (0.5, 300e-9), (1.0, 3e-6), (1.2, 4.5e-6)]
    figures = measure(*topsweep(tmp_path, staircase(table), 4))
    assert figures["floor_ns"] == pytest.approx(150, rel=1e-6)
    assert figures["plateau_us"] == pytest.approx(4.5, rel=1e-6)
    assert figures["drops"] == 0


# ------------------------------------------------------------------------------
# Wake and loop
# ------------------------------------------------------------------------------

WAKE_OFFTIMES = [3e-6, 2e-6, 1.2e-6, 1.02e-6, 0.99e-6, 1.0e-6, 1.012e-6, 0.99e-6]


def trip_pulses(rises, lead=5e-9, width=20e-9, end=None):
    """trip rising lead before each given rise of gate, high for width."""
    trip = [(0.0, 0.0)]
    for rise in rises:
        start = rise - lead
        trip += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                 (start + width, VDD), (start + width + EDGE, 0.0)]
    trip.append((end, 0.0))
    return trip


def wake_bench(tmp_path, offtimes, invert_gate=False, invert_pd=False, trip_rises=None,
               glitch=None, ready_shift=0.0, ready=None, names="gate,pd,trip,ready"):
    gate, _, edges = bench([(toff, 0.5, 0.0) for toff in [1e-6, 1e-6] + offtimes])
    wake = edges[1][1] + ON / 2
    end = gate[-1][0]
    pd = [(0.0, VDD), (wake - EDGE / 2, VDD), (wake + EDGE / 2, 0.0), (end, 0.0)]

    # gate held low from before the wake to the end of the first off-time,
    # which starts with the rise of ready
    low = wake - ON / 4
    first_end = edges[2][1]
    gate = sorted([corner for corner in gate if not low - EDGE <= corner[0] <= first_end]
                  + [(low - EDGE / 2, VDD), (low + EDGE / 2, 0.0), (first_end - EDGE / 2, 0.0)])
    if ready is None:
        rise = edges[2][0] + ready_shift
        ready = [(0.0, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (end, VDD)]
    if glitch is not None:
        # a 50 ns high pulse of gate inside the off-time that follows the wake
        at = edges[2][0] + glitch
        inside = [corner for corner in gate if not at - EDGE <= corner[0] <= at + 51e-9]
        gate = sorted(inside + [(at - EDGE / 2, 0.0), (at + EDGE / 2, VDD),
                                (at + 50e-9, VDD), (at + 50e-9 + EDGE, 0.0)])
    trip = trip_pulses([rise for _, rise in edges] if trip_rises is None else trip_rises,
                       end=end)
    gate = inverted(gate) if invert_gate else gate
    pd = inverted(pd) if invert_pd else pd
    path = write_wave(tmp_path / "wake.txt", [gate, pd, trip, ready])
    return ("wake", path, "--names", names, "--vdd", VDD), wake, edges[2:]


def test_wake(tmp_path):
    args, wake, edges = wake_bench(tmp_path, WAKE_OFFTIMES)
    figures = measure(*args)
    assert figures["count"] == 8
    assert figures["settled_ns"] == pytest.approx(1000, rel=1e-6)
    assert figures["t_us"] == pytest.approx((edges[3][0] - wake) * 1e6, rel=1e-6)

    tight = measure(*args, "--tolerance", "0.015")
    assert tight["t_us"] == pytest.approx((edges[4][0] - wake) * 1e6, rel=1e-6)


def test_wake_first_offtime_starts_with_ready(tmp_path):
    # the first off-time is settled, so the wake ends where ready rises
    settled = [1.0e-6, 1.01e-6, 0.99e-6, 1.0e-6, 1.0e-6]
    args, wake, edges = wake_bench(tmp_path, settled)
    figures = measure(*args)
    assert figures["count"] == 5
    assert figures["t_us"] == pytest.approx((edges[0][0] - wake) * 1e6, rel=1e-6)
    assert figures["ready_us"] == pytest.approx((edges[0][0] - wake) * 1e6, rel=1e-6)

    # ready 300 ns late cuts the first off-time to 0.7 us, outside the band
    args, wake, edges = wake_bench(tmp_path, settled, ready_shift=300e-9)
    figures = measure(*args)
    assert figures["ready_us"] == pytest.approx((edges[0][0] + 300e-9 - wake) * 1e6, rel=1e-6)
    assert figures["t_us"] == pytest.approx((edges[1][0] - wake) * 1e6, rel=1e-6)


def test_wake_ready_errors(tmp_path):
    _, wake, edges = wake_bench(tmp_path, WAKE_OFFTIMES)
    end = edges[-1][1] + ON
    never = [(0.0, 0.0), (end, 0.0)]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, ready=never)
    assert "ready must rise once" in assert_fails(*args)

    # a ready that falls at the first off-time instead of rising
    rise = edges[0][0]
    falling = [(0.0, VDD), (rise - EDGE / 2, VDD), (rise + EDGE / 2, 0.0), (end, 0.0)]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, ready=falling)
    assert "ready must rise once" in assert_fails(*args)

    twice = [(0.0, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
             (rise + 100e-9, VDD), (rise + 100e-9 + EDGE, 0.0),
             (rise + 200e-9, 0.0), (rise + 200e-9 + EDGE, VDD), (end, VDD)]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, ready=twice)
    assert "ready must rise once" in assert_fails(*args)

    # ready rising in the first on-time, with gate high
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, ready_shift=WAKE_OFFTIMES[0] + 100e-9)
    assert "gate is high" in assert_fails(*args)

    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, names="gate,pd,trip,x")
    assert "lacks ready" in assert_fails(*args)


def test_wake_of_an_inverted_gate(tmp_path):
    # the inverted gate is high when ready rises
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, invert_gate=True)
    assert "gate is high" in assert_fails(*args)


def test_wake_counts_stray_rises(tmp_path):
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES)
    assert measure(*args)["stray_rises"] == 0

    # a gate pulse inside an off-time, with no trip
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, glitch=200e-9)
    assert measure(*args)["stray_rises"] == 1

    # trip missing before the third and the sixth rise after the wake
    _, _, edges = wake_bench(tmp_path, WAKE_OFFTIMES)
    rises = [rise for _, rise in edges]
    kept = [rise for index, rise in enumerate(rises) if index not in (2, 5)]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, trip_rises=kept)
    assert measure(*args)["stray_rises"] == 2


def test_wake_stray_window(tmp_path):
    _, _, edges = wake_bench(tmp_path, WAKE_OFFTIMES)
    # trip 80 ns early explains no rise within the default 50 ns ...
    early = [rise - 75e-9 for _, rise in edges]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, trip_rises=early)
    assert measure(*args)["stray_rises"] == 8
    # ... and every rise within 100 ns
    assert measure(*args, "--window", "100e-9")["stray_rises"] == 0
    # trip after the rise explains nothing
    late = [rise + 10e-9 for _, rise in edges]
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, trip_rises=late)
    assert measure(*args)["stray_rises"] == 8
    assert "--window" in assert_fails(*args, "--window", "0")


def test_wake_needs_trip(tmp_path):
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES)
    assert "lacks trip" in assert_fails(args[0], args[1], "--names", "gate,pd,x,ready", "--vdd", VDD)


def test_wake_errors(tmp_path):
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES, invert_pd=True)
    assert "exactly once" in assert_fails(*args)
    args, _, _ = wake_bench(tmp_path, WAKE_OFFTIMES[:3])
    assert "only 3" in assert_fails(*args)


def loop_bench(tmp_path, invert_gate=False, trip_skip=None):
    offtimes = [150e-9, 152e-9, 151e-9, 4.5e-6, 4.6e-6, 4.55e-6]
    gate, vctrl, edges = bench([(toff, 0.5, 0.0) for toff in offtimes])
    split = edges[2][1] + ON / 2
    end = gate[-1][0]
    signals = [inverted(gate) if invert_gate else gate, vctrl]
    names = "gate,vctrl"
    if trip_skip is not None:
        rises = [rise for index, (_, rise) in enumerate(edges) if index not in trip_skip]
        signals.append(trip_pulses(rises, end=end))
        names += ",trip"
    path = write_wave(tmp_path / "loop.txt", signals)
    sections = [f"fast_ns:0:{split:.9e}:2:max:1e9", f"slow_us:{split:.9e}:{end:.9e}:5:min:1e6"]
    return ["loop", path, "--names", names, "--vdd", VDD, "--section", *sections], end


def test_loop_counts_stray_rises(tmp_path):
    args, _ = loop_bench(tmp_path, trip_skip=())
    figures = measure(*args)
    assert figures["stray_rises"] == 0
    assert figures["fast_ns"] == pytest.approx(152, rel=1e-6)
    args, _ = loop_bench(tmp_path, trip_skip=(0, 4))
    assert measure(*args)["stray_rises"] == 2
    assert "--window" in assert_fails(*args, "--window", "-1e-9")
    # without trip the figure is not printed
    args, _ = loop_bench(tmp_path)
    assert "stray_rises" not in measure(*args)


def test_loop(tmp_path):
    args, _ = loop_bench(tmp_path)
    figures = measure(*args)
    assert figures == pytest.approx({"fast_ns": 152, "slow_us": 4.5, "missed": 2}, rel=1e-6)


def test_loop_of_an_inverted_gate(tmp_path):
    args, _ = loop_bench(tmp_path, invert_gate=True)
    figures = measure(*args)
    assert figures["fast_ns"] == pytest.approx((ON + EDGE) * 1e9, rel=1e-6)


def test_loop_with_an_empty_section(tmp_path):
    args, end = loop_bench(tmp_path)
    result = run(*args, f"late_ns:{end:.9e}:{end + 1e-5:.9e}:2:max:1e9")
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "late_ns" in result.stderr
    figures = figures_of(result.stdout)
    assert figures == pytest.approx({"fast_ns": 152, "slow_us": 4.5, "missed": 4}, rel=1e-6)


# ------------------------------------------------------------------------------
# pd pulse inside an on-time
# ------------------------------------------------------------------------------

def pulse_corners(*intervals, end=10e-6):
    """A 0/VDD signal high over the given (start, stop) intervals."""
    corners = [(0.0, VDD if intervals and intervals[0][0] == 0.0 else 0.0)]
    for start, stop in intervals:
        if start > 0.0:
            corners += [(start, 0.0), (start + EDGE, VDD)]
        corners += [(stop, VDD), (stop + EDGE, 0.0)]
    corners.append((end, 0.0))
    return corners


def pdpulse_bench(tmp_path, gate_high, pd_high, ton_end_at, ontime="1.9e-6"):
    gate = pulse_corners(*gate_high)
    pd = pulse_corners(*pd_high)
    ton_end = pulse_corners(*[(at, at + 50e-9) for at in ton_end_at])
    path = write_wave(tmp_path / "pdpulse.txt", [gate, pd, ton_end])
    return ("pdpulse", path, "--names", "gate,pd,ton_end", "--vdd", VDD, "--ontime", ontime)


PD_PD   = [(0.0, 0.2e-6), (1.3e-6, 1.33e-6)]


def test_pdpulse_counts(tmp_path):
    # gate falls at the pulse; the timer's ton_end of that on-time arrives
    # with gate low at 3 us; the next on-times last 2 us and 1.5 us
    gate = [(1e-6, 1.305e-6), (4e-6, 6e-6), (7e-6, 8.5e-6)]
    figures = measure(*pdpulse_bench(tmp_path, gate, PD_PD, [3e-6, 5.95e-6]))
    assert figures == {"short_ontimes": 1, "ontimes": 2, "stale_seen": 1, "stale_after_rise": 0}


def test_pdpulse_rise_at_start_is_not_the_pulse(tmp_path):
    # pd rising from mid-supply at power-up counts as neither pulse nor release
    gate = [(1e-6, 1.305e-6), (4e-6, 6e-6), (7e-6, 8.5e-6)]
    args = list(pdpulse_bench(tmp_path, gate, [(0.01e-6, 0.2e-6), (1.3e-6, 1.33e-6)], [3e-6]))
    assert measure(*args) == {"short_ontimes": 1, "ontimes": 2, "stale_seen": 1,
                              "stale_after_rise": 0}


def test_pdpulse_threshold_and_ton_end_with_gate_high(tmp_path):
    gate = [(1e-6, 1.305e-6), (4e-6, 6e-6), (7e-6, 8.5e-6)]
    figures = measure(*pdpulse_bench(tmp_path, gate, PD_PD, [5.95e-6], ontime="1.4e-6"))
    assert figures == {"short_ontimes": 0, "ontimes": 2, "stale_seen": 0, "stale_after_rise": 0}


def test_pdpulse_ton_end_just_after_gate_rises(tmp_path):
    # a timer that samples gate on clk registers the cut on-time's ton_end
    # 20 ns after gate rises again; the on-time's own comes 2 us later
    gate = [(1e-6, 1.305e-6), (4e-6, 6.05e-6), (7e-6, 9.05e-6)]
    figures = measure(*pdpulse_bench(tmp_path, gate, PD_PD, [4.02e-6, 6e-6]))
    assert figures == {"short_ontimes": 0, "ontimes": 2, "stale_seen": 0, "stale_after_rise": 1}


def test_pdpulse_errors(tmp_path):
    gate = [(1e-6, 1.305e-6), (4e-6, 6e-6), (7e-6, 8.5e-6)]
    # no pulse after the release, and no release
    assert "exactly once" in assert_fails(*pdpulse_bench(tmp_path, gate, [(0.0, 0.2e-6)], [3e-6]))
    path = write_wave(tmp_path / "held.txt", [pulse_corners(*gate), [(0.0, VDD), (10e-6, VDD)],
                                              pulse_corners((3e-6, 3.05e-6))])
    assert "never released" in assert_fails("pdpulse", path, "--names", "gate,pd,ton_end",
                                            "--vdd", VDD, "--ontime", "1.9e-6")
    # the pulse falls in an off-time
    off = [(0.0, 0.2e-6), (3.5e-6, 3.53e-6)]
    assert "inside an on-time" in assert_fails(*pdpulse_bench(tmp_path, gate, off, [3e-6]))
    # one on-time after the pulse
    assert "at least 2" in assert_fails(*pdpulse_bench(tmp_path, gate[:2], PD_PD, [3e-6]))
    # a wave without its ton_end column
    path = write_wave(tmp_path / "short.txt", [pulse_corners(*gate), pulse_corners(*PD_PD)])
    assert assert_fails("pdpulse", path, "--names", "gate,pd", "--vdd", VDD, "--ontime", "1.9e-6")
