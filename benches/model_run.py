#!/usr/bin/env python3
# ==============================================================================
# model_run.py  Model bench: block runs, Icarus model, transistor search
# ==============================================================================

import argparse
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

JOBS        = 3
VREF        = 0.5
HOLD_LEVEL  = 300e-9
RST_FALL    = 300e-9
RUN_MARGIN  = 1.3
MAX_STEP    = 1e-9
SWEEP_STEP  = 1e-3
SEARCH_RUNS = 3
DROP_FRACTION = 1e-3
TARGETS     = (("dv300_mv", "300ns", 300e-9), ("dv1u_mv", "1us", 1e-6), ("dv2u5_mv", "2u5s", 2.5e-6))
PROBES      = (("dt015_pct", 0.15), ("dt110_pct", 1.1))

# ngspice can end with status 0 after an error, an aborted analysis or a
# control command it refused, so its log is read as well.
FAILURES  = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|too many args"
                       r"|unknown (command|parameter|subcircuit)|no such (vector|device)|not found",
                       re.IGNORECASE | re.MULTILINE)

# alter takes at most about 1000 words, so a staircase is cut into parts.
TABLE_PARTS = 3
MAX_WORDS   = 800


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


def staircase(levels, hold):
    """PWL points of a VCTRL staircase, 1 ns edges, each level held for hold."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        edge = index * hold
        points += [(edge, levels[index - 1]), (edge + 1e-9, levels[index])]
    points.append((len(levels) * hold, levels[-1]))
    return points


# ==============================================================================
# Decks
# ==============================================================================

def settings(environ):
    found = RUNS.settings(environ)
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
    lines += [f".include {found[key]}" for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "STD_CELLS")]
    lines += [".csparam half={vdd/2}", ".control", "set num_threads=1"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pwl_vector(points):
    values = " ".join(f"{time:.9g} {level:.6f}" for time, level in points)
    return f"[ {values} ]"


def table_control(levels, result):
    if 4 * len(levels) > MAX_WORDS:
        raise RunError(f"{len(levels)} levels are too many for one staircase")
    stop = len(levels) * HOLD_LEVEL
    return ["save v(vctrl) i(vhold)",
            f"alter @vvctrl[pwl] = {pwl_vector(staircase(levels, HOLD_LEVEL))}",
            f"tran 1n {stop:.9g} 0 20n",
            f"wrdata {result} i(vhold)"]


def measures(names):
    lines = []
    for name, condition in names:
        lines += [f"let {name} = -1", f"meas tran {name} {condition}"]
    return lines


# One transient per level. Every measure is set to -1 first, because a failed
# measure keeps its old value.
def timing_control(runs, result, edges, vdd):
    lines = [f"save v(rst) v(trip){' v(ramp)' if edges == 'ramp' else ''}",
             f"echo \"# vctrl {' '.join(name for name, _ in EDGES[edges])}\" > {result}"]
    for level, stop, reset in runs:
        lines += [f"alter vvctrl dc = {level:.6f}"]
        if edges == "ramp":
            lines += ["alter @vrst[pwl] = " + pwl_vector([(0, vdd), (RST_FALL, vdd), (RST_FALL + 1e-9, 0),
                                                          (reset, 0), (reset + 1e-9, vdd)])]
        lines += [f"tran 0.2n {stop:.9g} 0 {MAX_STEP:.3g}"]
        lines += measures(EDGES[edges])
        values = " ".join(f"$&{name}" for name, _ in EDGES[edges])
        lines += [f"echo \"{level:.6f} {values}\" >> {result}", "destroy all"]
    return lines


EDGES = {
    "core": (("rst_fall", "when v(rst)=$&half fall=1"),
             ("trip_rise", "when v(trip)=$&half rise=1")),
    "ramp": (("rst_fall", "when v(rst)=$&half fall=1"),
             ("ramp_cross", f"when v(ramp)={VREF} rise=1"),
             ("trip_rise", "when v(trip)=$&half rise=1"),
             ("rst_rise", "when v(rst)=$&half rise=1"),
             ("trip_fall", "when v(trip)=$&half fall=1")),
}


def run_length(expected):
    return RST_FALL + RUN_MARGIN * expected + 200e-9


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
    for (deck, log), (status, _) in zip(jobs, RUNS.run_decks(jobs, folder, JOBS)):
        problems += [f"{deck.stem}: {problem}, see {log.name}"
                     for problem in RUNS.log_problems(log, status, FAILURES)]
    if problems:
        raise RunError("; ".join(problems))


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
        rows.append(values)
    if not rows:
        raise RunError(f"{path}: no data")
    return rows


def interpolate(xs, ys, x):
    """Linear interpolation in increasing xs, x inside their range."""
    if not xs[0] <= x <= xs[-1]:
        raise RunError(f"{x:.6g} lies outside {xs[0]:.6g} .. {xs[-1]:.6g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    fraction = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + fraction * (ys[high] - ys[low])


# The staircase is sampled 10 ns before each step, where the level has settled.
def current_table(path, levels, hold=HOLD_LEVEL):
    rows = read_numbers(path, 2)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RunError(f"{path}: time runs backwards")
    table = []
    for index, level in enumerate(levels):
        at = (index + 1) * hold - 10e-9
        if at > times[-1]:
            raise RunError(f"{path}: stops at {times[-1] * 1e6:.3f} us, before level {level:.3f} V")
        amps = interpolate(times, [row[1] for row in rows], at)
        if not amps > 0:
            raise RunError(f"{path}: no charge current at {level:.3f} V ({amps:.3g} A)")
        table.append((level, amps))
    return table


def timing_rows(path, edges):
    names = [name for name, _ in EDGES[edges]]
    rows = read_numbers(path, len(names) + 1)
    results = []
    for row in rows:
        found = dict(zip(names, row[1:]))
        missing = [name for name, value in found.items() if value < 0]
        if missing:
            raise RunError(f"{path}: at {row[0]:.4f} V no {', '.join(missing)}")
        results.append((row[0], found))
    return results


def charge_at(table, level):
    return interpolate([volts for volts, _ in table], [amps for _, amps in table], level)


def fit_ramp(points):
    """Least-squares C and start delay from (current, time to vref) pairs."""
    if len(points) < 2:
        raise RunError("the ramp fit needs two runs or more")
    xs = [VREF / amps for amps, _ in points]
    ys = [time for _, time in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise RunError("the ramp runs share one current")
    capacitance = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    start = mean_y - capacitance * mean_x
    if not capacitance > 0:
        raise RunError(f"the ramp fit gives C = {capacitance:.3g} F")
    return capacitance, start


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


# ==============================================================================
# Model table and Icarus runs
# ==============================================================================

def write_params(path, capacitance, start, trip_fall, delays, table):
    lines = ["# weimod_core_model parameters, from the model bench's block runs",
             f"vref        {VREF:.6g}",
             f"capacitance {capacitance:.6e}",
             f"start_delay {start:.6e}",
             f"trip_fall   {trip_fall:.6e}"]
    lines += [f"delay       {slope:.6e} {delay:.6e}" for slope, delay in sorted(delays)]
    lines += [f"current     {volts:.6f} {amps:.6e}" for volts, amps in table]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, vdd, name):
    """Off-time of the model in 1 mV steps from 0 to vdd, from Icarus."""
    binary = folder / f"{name}.vvp"
    result = folder / f"{name}.txt"
    steps = round(vdd / SWEEP_STEP)
    compile_command = ["iverilog", "-g2012", "-o", str(binary), f"-DMODEL_PARAMS=\"{params}\"",
                       str(MODEL), str(HARNESS)]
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

# The reset rises again after the trip, so that the fall of trip is seen.
def ramp_runs(found, name, levels, expected):
    runs = [(level, run_length(expected[level]) + 100e-9, run_length(expected[level]))
            for level in levels]
    return (name, deck(f"{name}: ramp node, blocks wired as the core", "model_ramp.spice",
                       timing_control(runs, f"{name}.txt", "ramp", found["vdd"]), found))


def core_runs(found, name, levels, expected):
    runs = [(level, run_length(expected[level]), 0) for level in levels]
    return (name, deck(f"{name}: weimod_core off-time", "model_core.spice",
                       timing_control(runs, f"{name}.txt", "core", found["vdd"]), found))


def off_times(path):
    return {level: found["trip_rise"] - found["rst_fall"] for level, found in timing_rows(path, "core")}


def bench(found):
    folder = Path(found["SIGNOFF_DIR"])
    vdd = found["vdd"]

    # current table and the two ends of the ramp
    levels = table_levels(vdd)
    size = -(-len(levels) // TABLE_PARTS)
    parts = [levels[start:start + size] for start in range(0, len(levels), size)]
    guess = {0.15: 200e-9, 1.1: 6e-6}
    decks = [(f"table_{index}", deck(f"table_{index}: charge current, ramp held at 0.25 V",
                                     "model_table.spice",
                                     table_control(part, f"table_{index}.txt"), found))
             for index, part in enumerate(parts, 1)]
    decks.append(ramp_runs(found, "ramp_ends", (0.15, 1.1), guess))
    run_decks(decks, folder)
    table = []
    for index, part in enumerate(parts, 1):
        table += current_table(folder / f"table_{index}.txt", part)

    ramps = dict(timing_rows(folder / "ramp_ends.txt", "ramp"))
    trip_fall = ramps[0.15]["trip_fall"] - ramps[0.15]["rst_rise"]

    def characterise(name):
        points = [(charge_at(table, level), edges["ramp_cross"] - edges["rst_fall"])
                  for level, edges in ramps.items()]
        capacitance, start = fit_ramp(points)
        delays = [(charge_at(table, level) / capacitance, edges["trip_rise"] - edges["ramp_cross"])
                  for level, edges in ramps.items()]
        params = folder / f"{name}.params"
        write_params(params, capacitance, start, trip_fall, delays, table)
        return capacitance, start, delays, params

    # slopes of the three target points, found on a first model
    _, _, _, params = characterise("first")
    sweep = run_model(folder, params, vdd, "first_sweep")
    guesses = {name: round(crossing(sweep, target), 6) for name, _, target in TARGETS}
    expected = {**{guesses[name]: target for name, _, target in TARGETS}, 0.15: 200e-9, 1.1: 6e-6}
    decks = []
    for name, label, _ in TARGETS:
        decks.append(ramp_runs(found, f"ramp_{label}", (guesses[name],), expected))
    decks.append(core_runs(found, "core_1", [guesses[name] for name, _, _ in TARGETS] + [0.15, 1.1],
                           expected))
    run_decks(decks, folder)
    for _, label, _ in TARGETS:
        ramps.update(timing_rows(folder / f"ramp_{label}.txt", "ramp"))
    core = off_times(folder / "core_1.txt")

    # final model
    capacitance, start, delays, params = characterise("weimod_core_model")
    sweep = run_model(folder, params, vdd, "model_sweep")
    model_volts = {name: crossing(sweep, target) for name, _, target in TARGETS}

    # transistor search, a fixed count of runs per target
    searched = {name: [(guesses[name], core[guesses[name]])] for name, _, _ in TARGETS}
    for round_number in range(2, SEARCH_RUNS + 1):
        steps = {}
        for name, _, target in TARGETS:
            gradient = gradient_at(sweep, min(max(searched[name][-1][0], 0.0), vdd - SWEEP_STEP))
            steps[name] = round(secant_step(searched[name], target, gradient), 6)
        expected = {level: target for (name, _, target) in TARGETS for level in [steps[name]]}
        run_decks([core_runs(found, f"core_{round_number}_{label}", [steps[name]], expected)
                   for name, label, _ in TARGETS], folder)
        for name, label, _ in TARGETS:
            result = off_times(folder / f"core_{round_number}_{label}.txt")
            searched[name] += list(result.items())

    figures = {}
    for name, label, target in TARGETS:
        transistor = secant_step(searched[name], target, gradient_at(sweep, model_volts[name]))
        figures[name] = abs(model_volts[name] - transistor) * 1e3
        print(f"# {label}: model {model_volts[name]:.5f} V, transistors {transistor:.5f} V "
              f"({', '.join(f'{v:.5f} V {t * 1e9:.2f} ns' for v, t in searched[name])})")
    for name, level in PROBES:
        model_toff = at_level(sweep, level)
        figures[name] = abs(model_toff - core[level]) / core[level] * 100
        print(f"# {level:.2f} V: model {model_toff * 1e9:.2f} ns, transistors {core[level] * 1e9:.2f} ns")

    print(f"c_eff_pf = {capacitance * 1e12:.4f}")
    print(f"start_delay_ns = {start * 1e9:.3f}")
    for slope, delay in sorted(delays):
        print(f"# delay {delay * 1e9:.2f} ns at {slope * 1e-6:.4f} V/us")
    for name, value in summary(sweep).items():
        print(f"model_{name} = {value:.4g}")
    for name, _, _ in TARGETS:
        print(f"{name} = {figures[name]:.4f}")
    for name, _ in PROBES:
        print(f"{name} = {figures[name]:.4f}")


# ==============================================================================
# Typical values and sweep summary
# ==============================================================================

def read_params(path):
    """Parameters, delays and current table of a model parameter file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise RunError(f"cannot read {path}: {exc.strerror}") from None
    params = {"delay": [], "current": []}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        key = fields[0]
        width = 2 if key in ("delay", "current") else 1
        if key not in ("vref", "capacitance", "start_delay", "trip_fall", "delay", "current"):
            raise RunError(f"{path}:{number}: unknown key '{key}'")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise RunError(f"{path}:{number}: cannot parse '{line.strip()[:60]}'") from None
        if len(values) != width:
            raise RunError(f"{path}:{number}: {key} takes {width} values, found {len(values)}")
        if width == 2:
            params[key].append(tuple(values))
        else:
            params[key] = values[0]
    missing = [key for key in ("vref", "capacitance", "start_delay", "trip_fall") if key not in params]
    if missing or len(params["current"]) < 2 or not params["delay"]:
        raise RunError(f"{path}: incomplete, missing {', '.join(missing) or 'table rows'}")
    return params


TYPICAL_BEGIN = "    // typical values begin\n"
TYPICAL_END   = "    // typical values end\n"
TYPICAL_GRID  = 2


# Points of the 1 mV part are kept every 2 mV, where linear interpolation
# moves the VCTRL of an off-time by a few microvolts.
def typical_function(params):
    lines = ["    function automatic void typical();",
             f"        vref        = {params['vref']:.6g};",
             f"        capacitance = {params['capacitance']:.6e};",
             f"        start_delay = {params['start_delay']:.6e};",
             f"        trip_fall   = {params['trip_fall']:.6e};"]
    lines += [f"        add_delay({slope:.6e}, {delay:.6e});" for slope, delay in params["delay"]]
    table = params["current"]
    for index, (volts, amps) in enumerate(table):
        if index in (0, len(table) - 1) or round(volts * 1e3) % TYPICAL_GRID == 0:
            lines.append(f"        add_current({volts:.3f}, {amps:.6e});")
    lines.append("    endfunction")
    return "\n".join(lines) + "\n"


def write_typical(params_path, model_path=MODEL):
    text = Path(model_path).read_text()
    if text.count(TYPICAL_BEGIN) != 1 or text.count(TYPICAL_END) != 1:
        raise RunError(f"{model_path}: no single typical values block")
    head, rest = text.split(TYPICAL_BEGIN)
    _, tail = rest.split(TYPICAL_END)
    body = typical_function(read_params(params_path))
    Path(model_path).write_text(head + TYPICAL_BEGIN + body + TYPICAL_END + tail)


def print_summary(paths):
    print(f"{'corner':<10} {'monotonic':<10} {'span (mV)':>10} {'0.15 V (ns)':>12} {'1.1 V (us)':>11}")
    for path in paths:
        corner = Path(path).parent.name
        found = summary([tuple(row) for row in read_numbers(path, 2)])
        monotonic = "yes" if found["drops"] == 0 else f"{found['drops']} drops"
        print(f"{corner:<10} {monotonic:<10} {found['span_mv']:>10.1f} "
              f"{found['t015_ns']:>12.1f} {found['t110_us']:>11.3f}")


def main():
    parser = argparse.ArgumentParser(description="Model bench of weimod_core, run by signoff")
    parser.add_argument("--typical", metavar="PARAMS",
                        help="write the typical values of model/weimod_core.sv from a tt parameter file")
    parser.add_argument("--summary", metavar="SWEEP", nargs="+",
                        help="summarise model sweeps, one per corner folder")
    options = parser.parse_args()
    try:
        if options.typical:
            write_typical(options.typical)
        elif options.summary:
            print_summary(options.summary)
        else:
            bench(settings(os.environ))
    except RunError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
