#!/usr/bin/env python3
# ==============================================================================
# model_run.py  Model bench: block runs, Icarus model, transistor sweep
# ==============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
MODEL     = ROOT / "model" / "weimod_core.sv"
HARNESS   = ROOT / "benches" / "model_sweep.sv"
CORE      = ROOT / "spice" / "weimod_core.spice"
BLOCKS    = "model_blocks.spice"
RAMP_CORE = "weimod_core_ramp.spice"

JOBS          = int(os.environ.get("MODEL_JOBS", "6"))
VREF          = 0.5
RST_FALL      = 300e-9
RUN_MARGIN    = 1.3
MAX_STEP      = 1e-9
SWEEP_STEP    = 1e-3
SEARCH_RUNS   = 5
SEARCH_CLOSE  = 1e-4
DROP_FRACTION = 1e-3
TARGETS       = (("dv300_mv", "300ns", 300e-9), ("dv1u_mv", "1us", 1e-6), ("dv2u5_mv", "2u5s", 2.5e-6))
PROBES        = (("dt015_pct", 0.15), ("dt110_pct", 1.1))

# Block runs
RAMP_LEVELS  = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
DELAY_SLOPES = tuple(0.05e6 * 2 ** k for k in range(8))
DELAY_AFTER  = 400e-9
RAMP_LEAD    = 0.1
RESET_EDGE   = 1e-9
FALL_AFTER   = 100e-9
START_WINDOW = (20e-9, 100e-9)
START_STEP   = 0.1e-9
BLOCK_PARTS  = 2

# Transistor sweep, the sweep bench's 10 mV levels
SWEEP_LEVELS = tuple(round(0.15 + 0.01 * k, 6) for k in range(96))
SWEEP_PARTS  = 3

# ngspice can end with status 0 after an error, an aborted analysis or a
# control command it refused, so its log is read as well.
FAILURES  = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|too many args"
                       r"|unknown (command|parameter|subcircuit)|no such (vector|device)|not found",
                       re.IGNORECASE | re.MULTILINE)

TABLE_PARTS = 3
TABLE_RUN   = 20e-9


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUNS     = load(ROOT / "benches" / "ngspice_runs.py")
RunError = RUNS.RunError


# ==============================================================================
# Current table grid
# ==============================================================================

# Coarse where M1 is off or fully on, 1 mV where the off-time is steep.
SEGMENTS = ((0.00, 0.40, 0.020),
            (0.40, 0.60, 0.005),
            (0.60, 1.00, 0.001),
            (1.00, 1.10, 0.005))
PLATEAU_STEP = 0.025


def table_levels(vdd):
    levels = []
    for start, stop, step in SEGMENTS:
        count = round((stop - start) / step)
        levels += [round(start + k * step, 6) for k in range(count)]
    level = 1.10
    while level < vdd - 1e-9:
        levels.append(round(level, 6))
        level += PLATEAU_STEP
    levels.append(round(vdd, 6))
    return levels


# ==============================================================================
# Core netlist
# ==============================================================================

def ramp_core(path=CORE):
    """weimod_core from its own file as weimod_core_ramp, the ramp a ninth pin."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from None
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", "weimod_core"]]
    if len(heads) != 1:
        raise RunError(f"{path}: {len(heads)} definitions of weimod_core, expected one")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise RunError(f"{path}: weimod_core has no .ends")
    if head + 1 < len(lines) and lines[head + 1].startswith("+"):
        raise RunError(f"{path}: the pins of weimod_core run over two lines")
    pins = lines[head].split()[2:]
    body = lines[head + 1:ends[0]]
    nodes = {field.lower() for line in body if line[:1].lower() in "xcrmv" for field in line.split()[1:]}
    if "ramp" in (pin.lower() for pin in pins) or "ramp" not in nodes:
        raise RunError(f"{path}: weimod_core has no inner node ramp")
    return [f"* weimod_core of {path}, ramp brought out",
            f".subckt weimod_core_ramp {' '.join(pins)} ramp"] + body + [".ends weimod_core_ramp"]


# ==============================================================================
# Decks
# ==============================================================================

def settings(environ):
    found = RUNS.settings(environ)
    if not environ.get("SIGNOFF_CORNER"):
        raise RunError("SIGNOFF_CORNER not set; run this bench through signoff")
    found["corner"] = environ["SIGNOFF_CORNER"]
    try:
        found["vdd"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise RunError(f"SIGNOFF_VDD is not a number: {found['SIGNOFF_VDD']}") from None
    return found


def circuit(name):
    """A circuit file of the bench, its relative includes made absolute."""
    path = ROOT / "benches" / name
    try:
        text = path.read_text()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not Path(fields[1]).is_absolute():
            line = f".include {ROOT / fields[1]}"
        lines.append(line)
    return lines


# The header comes after the deck's own parameters, so that the corner's vdd
# overrides the default.
def deck(title, name, control, found, params="vc=0 trst=10u"):
    lines = [f"* {title}", f".param vdd=1.8 {params}"]
    lines += circuit(name)
    if name == BLOCKS:
        lines.append(f".include {Path(found['SIGNOFF_DIR']) / RAMP_CORE}")
    lines += [f".include {found[key]}" for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "STD_CELLS")]
    lines += [".csparam half={vdd/2}", ".control", "set num_threads=1"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pwl_vector(points):
    values = " ".join(f"{time:.9g} {level:.6f}" for time, level in points)
    return f"[ {values} ]"


# Each level gets a short transient from its own operating point, with the
# ramp held by vramp, because near full diversion the current settles over
# microseconds and a staircase of levels would lag behind it.
def table_control(levels, result):
    lines = ["save i(vramp)"]
    for index, ramp in enumerate(RAMP_LEVELS):
        lines += [f"alter @vramp[pwl] = {pwl_vector([(0, ramp), (1, ramp)])}",
                  f"echo \"# vctrl amps, ramp at {ramp:.3f} V\" > {result}_{index}.txt"]
        for level in levels:
            lines += [f"alter vvctrl dc = {level:.6f}",
                      f"tran 1n {TABLE_RUN:.3g} 0 {TABLE_RUN / 4:.3g}",
                      "let amps = -1",
                      f"meas tran amps find i(vramp) at={TABLE_RUN:.3g}",
                      f"echo \"{level:.6f} $&amps\" >> {result}_{index}.txt",
                      "destroy all"]
    return lines


def measures(names):
    lines = []
    for name, condition in names:
        lines += [f"let {name} = -1", f"meas tran {name} {condition}"]
    return lines


EDGES = (("rst_fall", "when v(rst)=$&half fall=1"),
         ("trip_rise", "when v(trip)=$&half rise=1"))

DELAY_EDGES = (("trip_rise", "when v(trip)=$&half rise=1"),
               ("rst_rise", "when v(rst)=$&half rise=1"),
               ("trip_fall", "when v(trip)=$&half fall=1"))


# One transient per level. Every measure is set to -1 first, because a failed
# measure keeps its old value.
def timing_control(runs, result):
    lines = ["save v(rst) v(trip)",
             f"echo \"# vctrl {' '.join(name for name, _ in EDGES)}\" > {result}"]
    for level, stop in runs:
        lines += [f"alter vvctrl dc = {level:.6f}",
                  f"tran 0.2n {stop:.9g} 0 {MAX_STEP:.3g}"]
        lines += measures(EDGES)
        values = " ".join(f"$&{name}" for name, _ in EDGES)
        lines += [f"echo \"{level:.6f} {values}\" >> {result}", "destroy all"]
    return lines


def run_length(expected):
    return RST_FALL + RUN_MARGIN * expected + 200e-9


def pwl_points(points):
    """points without the repeats of a time, which a PWL source refuses."""
    kept = [points[0]]
    for time, level in points[1:]:
        if time > kept[-1][0] + 1e-12:
            kept.append((time, level))
    return kept


# The ramp is driven through 0 V at RST_FALL from up to RAMP_LEAD below, so
# that it passes every ramp level at its full slope. DELAY_AFTER past vref,
# rst rises and the ramp is driven to 0 V over RESET_EDGE, about as fast as
# the reset device empties it.
def delay_run(slope, vdd):
    """(ramp points, rst points, stop, times of the ramp levels) of one delay run."""
    start = max(0.0, RST_FALL - RAMP_LEAD / slope)
    lead = -slope * (RST_FALL - start)
    top = min(VREF + slope * DELAY_AFTER, vdd)
    reset = RST_FALL + VREF / slope + DELAY_AFTER
    ramp = pwl_points([(0, lead), (start, lead), (RST_FALL + top / slope, top),
                       (reset, top), (reset + RESET_EDGE, 0.0)])
    rst = [(0, 0.0), (reset, 0.0), (reset + RESET_EDGE, vdd)]
    times = [RST_FALL + level / slope for level in RAMP_LEVELS]
    return ramp, rst, reset + FALL_AFTER, times


def delay_control(slopes, vdd, result):
    names = [name for name, _ in DELAY_EDGES] + [f"amps_{index}" for index in range(len(RAMP_LEVELS))]
    lines = ["save v(rst) v(trip) i(vramp)", f"echo \"# slope {' '.join(names)}\" > {result}"]
    for slope in slopes:
        ramp, rst, stop, times = delay_run(slope, vdd)
        lines += [f"alter @vramp[pwl] = {pwl_vector(ramp)}",
                  f"alter @vrst[pwl] = {pwl_vector(rst)}",
                  f"tran 0.2n {stop:.9g} 0 {MAX_STEP:.3g}"]
        lines += measures(DELAY_EDGES)
        lines += measures([(f"amps_{index}", f"find i(vramp) at={time:.9g}") for index, time in enumerate(times)])
        values = " ".join(f"$&{name}" for name in names)
        lines += [f"echo \"{slope:.6e} {values}\" >> {result}", "destroy all"]
    return lines


def delay_decks(found):
    slopes = balanced(list(DELAY_SLOPES), lambda slope: delay_run(slope, found["vdd"])[2], BLOCK_PARTS)
    return [(f"delay_{index}",
             deck(f"delay_{index}: ramp driven at fixed slopes, its current, trip and the fall of trip",
                  BLOCKS, delay_control(part, found["vdd"], f"delay_{index}.txt"), found))
            for index, part in enumerate(slopes, 1)]


# The ramp is held at 0 V through the fall of rst, at vdd on VCTRL, where the
# charge current is smallest against the charge that the reset device leaves.
def start_control(vdd, result):
    before, after = RST_FALL - START_WINDOW[0], RST_FALL + START_WINDOW[1]
    names = ("rst_fall", "before", "after", "charge")
    lines = ["save v(rst) i(vramp)",
             f"alter vvctrl dc = {vdd:.6f}",
             f"alter @vrst[pwl] = {pwl_vector([(0, vdd), (RST_FALL, vdd), (RST_FALL + RESET_EDGE, 0.0)])}",
             f"tran 0.1n {after + 10e-9:.9g} 0 {START_STEP:.3g}"]
    lines += measures((("rst_fall", "when v(rst)=$&half fall=1"),
                       ("before", f"find i(vramp) at={before:.9g}"),
                       ("after", f"find i(vramp) at={after:.9g}"),
                       ("charge", f"integ i(vramp) from={before:.9g} to={after:.9g}")))
    lines += [f"echo \"# {' '.join(names)}\" > {result}",
              f"echo \"{' '.join(f'$&{name}' for name in names)}\" >> {result}"]
    return lines


def start_deck(found):
    return ("start", deck("start: ramp held at 0 V through the fall of rst", BLOCKS,
                          start_control(found["vdd"], "start.txt"), found))


def core_deck(found, name, levels, expected):
    runs = [(level, run_length(expected[level])) for level in levels]
    return (name, deck(f"{name}: weimod_core off-time", "model_core.spice",
                       timing_control(runs, f"{name}.txt"), found))


def balanced(items, cost, parts):
    """items in parts of near equal total cost, each part in the items' order."""
    bins = [[] for _ in range(min(parts, len(items)))]
    totals = [0.0] * len(bins)
    for item in sorted(items, key=cost, reverse=True):
        index = totals.index(min(totals))
        bins[index].append(item)
        totals[index] += cost(item)
    return [sorted(part, key=items.index) for part in bins]


# ==============================================================================
# Runs
# ==============================================================================

def run_decks(decks, folder):
    """Runs (name, text) decks, JOBS at a time; raises on any failure."""
    jobs = []
    for name, text in decks:
        (folder / f"{name}.sp").write_text(text)
        jobs.append((folder / f"{name}.sp", folder / f"{name}.log"))
    problems = []
    seconds = 0.0
    for (deck_path, log), (status, cpu) in zip(jobs, RUNS.run_decks(jobs, folder, JOBS)):
        seconds += cpu
        problems += [f"{deck_path.stem}: {problem}, see {log.name}"
                     for problem in RUNS.log_problems(log, status, FAILURES)]
    if problems:
        raise RunError("; ".join(problems))
    return seconds


# ==============================================================================
# Results
# ==============================================================================

def read_numbers(path, columns):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            raise RunError(f"{path}:{number}: cannot parse '{text[:60]}'") from None
        if len(values) != columns:
            raise RunError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: not a number in '{text[:60]}'")
        rows.append(values)
    if not rows:
        raise RunError(f"{path}: no data")
    return rows


def current_column(path, levels):
    rows = read_numbers(path, 2)
    found = [round(row[0], 6) for row in rows]
    if found != [round(level, 6) for level in levels]:
        raise RunError(f"{path}: {len(rows)} levels, not the {len(levels)} asked for")
    for level, amps in rows:
        if not amps > 0:
            raise RunError(f"{path}: no charge current at {level:.3f} V ({amps:.3g} A)")
    return [amps for _, amps in rows]


def current_table(stem, levels, ramp_levels=RAMP_LEVELS):
    """Rows (vctrl, [amps at each ramp level]) from the files stem_K.txt."""
    columns = [current_column(f"{stem}_{index}.txt", levels) for index in range(len(ramp_levels))]
    return [(level, [column[row] for column in columns]) for row, level in enumerate(levels)]


def timing_rows(path):
    names = [name for name, _ in EDGES]
    rows = read_numbers(path, len(names) + 1)
    results = []
    for row in rows:
        found = dict(zip(names, row[1:]))
        missing = [name for name, value in found.items() if value < 0]
        if missing:
            raise RunError(f"{path}: at {row[0]:.4g} no {', '.join(missing)}")
        results.append((row[0], found))
    return results


def delay_rows(paths):
    """(slope, edges, [driven ramp's current at each level]) of the delay runs."""
    names = [name for name, _ in DELAY_EDGES]
    rows = []
    for path in paths:
        for row in read_numbers(path, 1 + len(names) + len(RAMP_LEVELS)):
            slope, edges, amps = row[0], dict(zip(names, row[1:1 + len(names)])), row[1 + len(names):]
            missing = [name for name, value in edges.items() if value < 0]
            missing += [f"current at {level:.1f} V" for level, value in zip(RAMP_LEVELS, amps) if value == -1]
            if missing:
                raise RunError(f"{path}: at {slope:.4g} V/s no {', '.join(missing)}")
            if not edges["trip_rise"] < edges["rst_rise"] < edges["trip_fall"]:
                raise RunError(f"{path}: at {slope:.4g} V/s trip does not rise before rst and fall after it")
            rows.append((slope, edges, amps))
    return sorted(rows, key=lambda row: row[0])


def delays_of(rows):
    """(slope, delay) from the delay runs, the ramp crossing vref at RST_FALL + VREF/slope."""
    delays = [(slope, edges["trip_rise"] - RST_FALL - VREF / slope) for slope, edges, _ in rows]
    if any(not delay > 0 for _, delay in delays):
        raise RunError(f"a trip before the ramp reaches vref: {delays}")
    return delays


# The held ramp takes I, the driven one I - C dV/dt, so each slope gives C at
# every level. A fit through the origin over the slopes weighs the fast ones,
# where C dV/dt stands well clear of the current's own error.
def capacitances(held, rows):
    """C at each ramp level, and C at each level and slope, from the held ramp's current."""
    each = [(slope, [(hold - driven) / slope for hold, driven in zip(held, amps)]) for slope, _, amps in rows]
    farads = []
    for index, level in enumerate(RAMP_LEVELS):
        fitted = sum(slope * (held[index] - amps[index]) for slope, _, amps in rows) \
            / sum(slope ** 2 for slope, _, _ in rows)
        if not fitted > 0:
            raise RunError(f"no ramp capacitance at {level:.1f} V ({fitted:.3g} F)")
        farads.append(fitted)
    return farads, each


def trip_fall_of(rows):
    """rst rise to trip fall in the delay run of the fastest slope."""
    _, edges, _ = rows[-1]
    return edges["trip_fall"] - edges["rst_rise"]


# The current before the rst edge and after it is taken off the charge that
# the held ramp passes, which leaves the charge that the fall of rst adds.
def start_charge(path):
    rows = read_numbers(path, 4)
    if len(rows) != 1:
        raise RunError(f"{path}: {len(rows)} rows, expected one")
    rst_fall, before, after, charge = rows[0]
    if rst_fall < 0 or charge == -1:
        raise RunError(f"{path}: no fall of rst or no charge")
    if not (before > 0 and after > 0) or abs(after - before) > 0.01 * before:
        raise RunError(f"{path}: the held ramp's current moves from {before:.4g} to {after:.4g} A")
    first, last = RST_FALL - START_WINDOW[0], RST_FALL + START_WINDOW[1]
    return charge - before * (rst_fall - first) - after * (last - rst_fall)


def secant_step(points, target, gradient):
    """Next VCTRL towards an off-time, from runs (vctrl, toff).

    Works in ln(toff). With one run the model's gradient d ln(toff)/dV sets
    the step, with more the two runs nearest the target do."""
    if not points:
        raise RunError("no run to step from")
    goal = math.log(target)
    nearest = sorted(points, key=lambda point: abs(math.log(point[1]) - goal))
    volts, toff = nearest[0]
    slope = gradient
    if len(nearest) > 1:
        other_volts, other_toff = nearest[1]
        rise = math.log(toff) - math.log(other_toff)
        if other_volts != volts and rise * (volts - other_volts) > 0:
            slope = rise / (volts - other_volts)
    if not slope > 0:
        raise RunError(f"off-time does not rise with VCTRL near {volts:.4f} V")
    return volts + (goal - math.log(toff)) / slope


def crossing(sweep, target):
    """First VCTRL where the off-time reaches target, ln-linear between steps."""
    for (volts, toff), (next_volts, next_toff) in zip(sweep, sweep[1:]):
        if toff > 0 and next_toff > 0 and toff < target <= next_toff:
            fraction = (math.log(target) - math.log(toff)) / (math.log(next_toff) - math.log(toff))
            return volts + fraction * (next_volts - volts)
    raise RunError(f"the off-time never reaches {target * 1e9:.0f} ns")


def at_level(sweep, level):
    for volts, toff in sweep:
        if abs(volts - level) < 1e-7:
            if not toff > 0:
                raise RunError(f"the model gives no trip at {level:.3f} V")
            return toff
    raise RunError(f"the model sweep has no point at {level:.3f} V")


def gradient_at(sweep, level):
    """d ln(toff)/dV of the model sweep at level."""
    for (volts, toff), (next_volts, next_toff) in zip(sweep, sweep[1:]):
        if volts <= level <= next_volts and toff > 0 and next_toff > 0:
            return (math.log(next_toff) - math.log(toff)) / (next_volts - volts)
    raise RunError(f"the model sweep does not cover {level:.4f} V")


def summary(sweep):
    """Drops, span from 400 ns to 2.5 us and end points of a model sweep.

    A drop is a step where the off-time falls by more than DROP_FRACTION, as
    in the sweep bench."""
    trips = [(volts, toff) for volts, toff in sweep if toff > 0]
    if len(trips) != len(sweep):
        raise RunError(f"{len(sweep) - len(trips)} sweep points without a trip")
    drops = sum(1 for (_, toff), (_, next_toff) in zip(trips, trips[1:])
                if next_toff < toff * (1 - DROP_FRACTION))
    return {"drops": drops,
            "span_mv": (crossing(trips, 2.5e-6) - crossing(trips, 400e-9)) * 1e3,
            "t015_ns": at_level(trips, 0.15) * 1e9,
            "t110_us": at_level(trips, 1.1) * 1e6}


def worst_error(model, transistors):
    """(error %, vctrl) of the largest relative off-time difference."""
    if not transistors:
        raise RunError("no transistor sweep points")
    worst = None
    for volts, toff in transistors:
        if not toff > 0:
            raise RunError(f"no transistor off-time at {volts:.3f} V")
        error = abs(at_level(model, volts) - toff) / toff * 100
        if worst is None or error > worst[0]:
            worst = (error, volts)
    return worst


# ==============================================================================
# Model parameters and Icarus runs
# ==============================================================================

SCALARS = ("vref", "start_volts", "trip_fall")


def write_params(path, params, corner):
    lines = [f"# weimod_core_model parameters at {corner}, written by benches/model_run.py from its block runs"]
    lines += [f"{key:<11} {params[key]:.6e}" for key in SCALARS]
    lines += [f"level       {volts:.6f} {farads:.6e}" for volts, farads in params["level"]]
    lines += [f"delay       {slope:.6e} {delay:.6e}" for slope, delay in sorted(params["delay"])]
    lines += [f"current     {volts:.6f} " + " ".join(f"{amps:.6e}" for amps in row)
              for volts, row in params["current"]]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, vdd, name):
    """Off-time of the model in 1 mV steps from 0 to vdd, from Icarus."""
    binary = folder / f"{name}.vvp"
    result = folder / f"{name}.txt"
    steps = round(vdd / SWEEP_STEP)
    compile_command = ["iverilog", "-g2012", "-I", str(MODEL.parent), "-o", str(binary),
                       f"-DMODEL_PARAMS=\"{params}\"", str(MODEL), str(HARNESS)]
    run_command = ["vvp", "-n", str(binary), f"+result={result}", f"+steps={steps}"]
    for command in (compile_command, run_command):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as exc:
            raise RunError(f"cannot start {command[0]}: {exc.strerror}") from None
        (folder / f"{name}.log").open("a").write(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise RunError(f"{command[0]} failed, see {name}.log")
    rows = read_numbers(result, 2)
    if len(rows) != steps + 1:
        raise RunError(f"{result.name}: {len(rows)} points of {steps + 1}")
    return [(volts, toff) for volts, toff in rows]


# ==============================================================================
# Bench
# ==============================================================================

def off_times(path):
    return {level: found["trip_rise"] - found["rst_fall"] for level, found in timing_rows(path)}


def block_params(found, folder):
    """Model parameters from the current, delay and start runs, and C at each slope."""
    vdd = found["vdd"]
    levels = table_levels(vdd)
    size = -(-len(levels) // TABLE_PARTS)
    parts = [levels[start:start + size] for start in range(0, len(levels), size)]
    decks = [(f"table_{index}",
              deck(f"table_{index}: charge current against VCTRL, ramp held at each level",
                   BLOCKS, table_control(part, f"table_{index}"), found))
             for index, part in enumerate(parts, 1)]
    decks += delay_decks(found) + [start_deck(found)]
    seconds = run_decks(decks, folder)

    # current table
    table = []
    for index, part in enumerate(parts, 1):
        table += current_table(folder / f"table_{index}", part)

    # capacitance, delay and fall of trip from the driven ramps at VCTRL 0 V
    rows = delay_rows([folder / f"delay_{index}.txt" for index in range(1, BLOCK_PARTS + 1)])
    volts, held = table[0]
    if volts != 0.0:
        raise RunError(f"the current table starts at {volts:.3f} V, not at the delay runs' 0 V")
    farads, each = capacitances(held, rows)

    # start from the held ramp
    charge = start_charge(folder / "start.txt")

    params = {"vref": VREF, "start_volts": charge / farads[0], "trip_fall": trip_fall_of(rows),
              "level": list(zip(RAMP_LEVELS, farads)), "delay": delays_of(rows), "current": table}
    return params, each, charge, seconds


def bench(found):
    folder = Path(found["SIGNOFF_DIR"])
    vdd = found["vdd"]
    (folder / RAMP_CORE).write_text("\n".join(ramp_core()) + "\n")

    # model from the block runs
    params, each, charge, seconds = block_params(found, folder)
    params_path = folder / "weimod_core_model.params"
    write_params(params_path, params, found["corner"])
    sweep = run_model(folder, params_path, vdd, "model_sweep")
    model_volts = {name: crossing(sweep, target) for name, _, target in TARGETS}

    # transistor sweep and the first search runs
    guesses = {name: round(model_volts[name], 6) for name, _, _ in TARGETS}
    expected = {level: at_level(sweep, level) for level in SWEEP_LEVELS}
    expected.update({guesses[name]: target for name, _, target in TARGETS})
    parts = balanced(list(SWEEP_LEVELS), lambda level: expected[level], SWEEP_PARTS)
    decks = [core_deck(found, f"sweep_{index}", part, expected) for index, part in enumerate(parts, 1)]
    decks.append(core_deck(found, "search_1", list(guesses.values()), expected))
    seconds += run_decks(decks, folder)
    transistors = {}
    for index in range(1, len(parts) + 1):
        transistors.update(off_times(folder / f"sweep_{index}.txt"))
    first = off_times(folder / "search_1.txt")

    # transistor search, ended by a run within SEARCH_CLOSE of each off-time
    searched = {name: [(guesses[name], first[guesses[name]])] for name, _, _ in TARGETS}
    for round_number in range(2, SEARCH_RUNS + 1):
        steps = {}
        for name, _, target in TARGETS:
            if abs(math.log(searched[name][-1][1] / target)) > SEARCH_CLOSE:
                gradient = gradient_at(sweep, min(max(searched[name][-1][0], 0.0), vdd - SWEEP_STEP))
                steps[name] = round(secant_step(searched[name], target, gradient), 6)
        if not steps:
            break
        expected = {steps[name]: target for name, _, target in TARGETS if name in steps}
        seconds += run_decks([core_deck(found, f"search_{round_number}_{label}", [steps[name]], expected)
                              for name, label, _ in TARGETS if name in steps], folder)
        for name, label, _ in TARGETS:
            if name in steps:
                searched[name] += list(off_times(folder / f"search_{round_number}_{label}.txt").items())
    for name, label, target in TARGETS:
        volts, toff = searched[name][-1]
        if abs(math.log(toff / target)) > SEARCH_CLOSE:
            raise RunError(f"the search for {label} ends at {volts:.6f} V with {toff * 1e9:.3f} ns "
                           f"after {len(searched[name])} runs")

    # report
    slopes = [slope for slope, _ in each]
    for index, (volts, farads) in enumerate(params["level"]):
        print(f"# ramp capacitance {farads * 1e12:.4f} pF at {volts:.2f} V, "
              f"{' '.join(f'{row[index] * 1e12:.4f}' for _, row in each)} pF "
              f"at {' '.join(f'{slope * 1e-6:g}' for slope in slopes)} V/us")
    for slope, delay in params["delay"]:
        print(f"# delay {delay * 1e9:.2f} ns at {slope * 1e-6:.4f} V/us")
    print(f"c_vref_pf = {params['level'][-1][1] * 1e12:.4f}")
    print(f"start_fc = {charge * 1e15:.4f}")
    print(f"start_mv = {params['start_volts'] * 1e3:.4f}")
    print(f"trip_fall_ns = {params['trip_fall'] * 1e9:.3f}")
    for name, value in summary(sweep).items():
        print(f"model_{name} = {value:.4g}")

    figures = {}
    for name, label, target in TARGETS:
        volts, toff = searched[name][-1]
        figures[name] = abs(model_volts[name] - volts) * 1e3
        print(f"# {label}: model {model_volts[name]:.6f} V, transistors {volts:.6f} V at {toff * 1e9:.3f} ns "
              f"({', '.join(f'{v:.6f} V {t * 1e9:.3f} ns' for v, t in searched[name])})")
    for name, level in PROBES:
        model_toff = at_level(sweep, level)
        figures[name] = abs(model_toff - transistors[level]) / transistors[level] * 100
        print(f"# {level:.2f} V: model {model_toff * 1e9:.2f} ns, "
              f"transistors {transistors[level] * 1e9:.2f} ns")

    compared = sorted(transistors.items())
    with open(folder / "sweep_compare.txt", "w") as handle:
        handle.write("# vctrl transistors_s model_s error_pct\n")
        for volts, toff in compared:
            model_toff = at_level(sweep, volts)
            handle.write(f"{volts:.3f} {toff:.6e} {model_toff:.6e} {(model_toff - toff) / toff * 100:+.4f}\n")
    error, where = worst_error(sweep, compared)
    for name, _, _ in TARGETS:
        print(f"{name} = {figures[name]:.4f}")
    for name, _ in PROBES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"sweep_err_pct = {error:.4f}")
    print(f"sweep_err_vctrl = {where:.3f}")
    print(f"# ngspice CPU {seconds:.0f} s")


def main():
    try:
        bench(settings(os.environ))
    except RunError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
