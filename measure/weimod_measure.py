#!/usr/bin/env python3
# ==============================================================================
# weimod_measure.py  Off-time figures from Weimod ngspice results
# ==============================================================================

import argparse
import math
import sys
from collections import namedtuple

DROP_FRACTION = 1e-3
STABLE_VCTRL  = 0.5e-3
LEVEL_MERGE   = 0.5e-3
VT_FACTOR     = 1.05
VFULL_FACTOR  = 0.95
SETTLED_LAST  = 3
PROBES        = (("t015_ns", 0.15, 1e9),
                 ("t110_us", 1.1,  1e6))

OffTime = namedtuple("OffTime", "start end toff track_start track_min track_max")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def read_rows(path, columns, exact):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc.strerror}") from None

    rows = []
    first = True
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values = [float(field) for field in text.split()]
        except ValueError:
            if first and text[0].isalpha():
                first = False
                continue
            raise MeasureError(f"{path}:{number}: cannot parse '{text[:60]}'") from None
        first = False
        if len(values) < columns or (exact and len(values) != columns):
            raise MeasureError(f"{path}:{number}: expected {columns} columns, "
                               f"found {len(values)}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def read_sweep(path):
    points = []
    for vctrl, toff, *_ in read_rows(path, 2, exact=False):
        if not (math.isfinite(vctrl) and math.isfinite(toff)):
            raise MeasureError(f"{path}: non-finite entry '{vctrl:g} {toff:g}'")
        points.append((vctrl, toff if toff > 0 else None))
    return points


def read_wave(path, names, singlescale):
    count = len(names)
    width = count + 1 if singlescale else 2 * count
    time = []
    signals = {name: [] for name in names}

    for row in read_rows(path, width, exact=True):
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: non-finite value near t = {row[0]:g}")
        stamps = row[:1] if singlescale else row[0::2]
        values = row[1:] if singlescale else row[1::2]
        if any(stamp != stamps[0] for stamp in stamps):
            raise MeasureError(f"{path}: time columns disagree near t = {stamps[0]:g}")
        if time and stamps[0] < time[-1]:
            raise MeasureError(f"{path}: time runs backwards at t = {stamps[0]:g}")
        time.append(stamps[0])
        for name, value in zip(names, values):
            signals[name].append(value)

    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return time, signals


# ------------------------------------------------------------------------------
# Edges and off-times
# ------------------------------------------------------------------------------

def crossings(time, values, level):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before > level) == (after > level):
            continue
        fraction = (level - before) / (after - before)
        at = time[index - 1] + fraction * (time[index] - time[index - 1])
        found.append((at, after > level, index, fraction))
    return found


def find_offtimes(time, gate, level, track=None):
    def sample(index, fraction):
        return track[index - 1] + fraction * (track[index] - track[index - 1])

    offtimes = []
    fall = None
    for edge in crossings(time, gate, level):
        at, rising, index, fraction = edge
        if not rising:
            fall = edge
            continue
        if fall is None:
            continue

        start, _, first, start_fraction = fall
        if track is None:
            tracked = (None, None, None)
        else:
            window = [sample(first, start_fraction), sample(index, fraction)]
            window += track[first:index]
            tracked = (window[0], min(window), max(window))
        offtimes.append(OffTime(start, at, at - start, *tracked))
        fall = None
    return offtimes


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def level_vctrl(points, level, logarithmic, strict):
    previous = None
    for index, (vctrl, toff) in enumerate(points):
        if toff is None:
            continue
        if toff < level:
            previous = index
            continue

        if previous is None:
            if strict:
                raise MeasureError(f"toff starts above {level:g} s, so the level "
                                   f"is never crossed going up")
            return vctrl
        if previous != index - 1:
            raise MeasureError(f"toff crosses {level:g} s across a missed point "
                               f"below {vctrl:g} V")
        low_vctrl, low_toff = points[previous]
        if logarithmic:
            fraction = math.log(level / low_toff) / math.log(toff / low_toff)
        else:
            fraction = (level - low_toff) / (toff - low_toff)
        return low_vctrl + fraction * (vctrl - low_vctrl)

    raise MeasureError(f"toff never reaches {level:g} s")


def toff_at(points, vctrl):
    for (low_vctrl, low_toff), (high_vctrl, high_toff) in zip(points, points[1:]):
        if not low_vctrl <= vctrl <= high_vctrl:
            continue
        if vctrl == low_vctrl and low_toff is not None:
            return low_toff
        if vctrl == high_vctrl and high_toff is not None:
            return high_toff
        if low_toff is None or high_toff is None:
            raise MeasureError(f"no trip next to {vctrl:g} V, toff cannot be "
                               f"interpolated there")
        fraction = (vctrl - low_vctrl) / (high_vctrl - low_vctrl)
        return low_toff + fraction * (high_toff - low_toff)
    return None


def sweep_figures(points, low, high, step_max):
    if len(points) < 2:
        raise MeasureError("the sweep needs at least two points")
    if not 0 < low < high:
        raise MeasureError(f"levels must satisfy 0 < low < high, got "
                           f"low {low:g} s and high {high:g} s")
    for (vctrl, _), (following, _) in zip(points, points[1:]):
        if following <= vctrl:
            raise MeasureError(f"vctrl does not rise after {vctrl:g} V")

    floor = points[0][1]
    plateau = points[-1][1]
    if floor is None:
        raise MeasureError(f"no trip at the lowest vctrl {points[0][0]:g} V")
    if plateau is None:
        raise MeasureError(f"no trip at the highest vctrl {points[-1][0]:g} V")

    # A missed point must not hide a fall, so each tripped point is compared
    # with the tripped point before it.
    steps = list(zip(points, points[1:]))
    tripped = [toff for _, toff in points if toff is not None]
    low_vctrl = level_vctrl(points, low, logarithmic=True, strict=True)
    high_vctrl = level_vctrl(points, high, logarithmic=True, strict=True)
    vt = level_vctrl(points, VT_FACTOR * floor, logarithmic=False, strict=False)
    vfull = level_vctrl(points, VFULL_FACTOR * plateau, logarithmic=False, strict=False)

    figures = {
        "span_mv":     (high_vctrl - low_vctrl) * 1e3,
        "drops":       sum(1 for toff, following in zip(tripped, tripped[1:])
                           if following < toff * (1 - DROP_FRACTION)),
        "misses":      sum(1 for _, toff in points if toff is None),
        "wide_steps":  sum(1 for (vctrl, _), (following, _) in steps
                           if following - vctrl > step_max),
        "floor_ns":    floor * 1e9,
        "plateau_us":  plateau * 1e6,
        "vt_v":        vt,
        "vfull_v":     vfull,
        "overdrive_v": vfull - vt,
    }
    for name, vctrl, scale in PROBES:
        toff = toff_at(points, vctrl)
        if toff is not None:
            figures[name] = toff * scale
    return figures


def level_points(offtimes):
    steady = sorted((offtime for offtime in offtimes
                     if offtime.track_max - offtime.track_min <= STABLE_VCTRL),
                    key=lambda offtime: offtime.track_start)

    groups = []
    for offtime in steady:
        if groups and offtime.track_start - groups[-1][-1].track_start < LEVEL_MERGE:
            groups[-1].append(offtime)
        else:
            groups.append([offtime])

    kept = [max(group, key=lambda offtime: offtime.start) for group in groups]
    return [(offtime.track_start, offtime.toff) for offtime in kept]


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def rundown(time, values, after):
    window = [value for stamp, value in zip(time, values) if stamp >= after]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples after t = {after:g} s")
    peak = window[0]
    largest = 0.0
    for value in window:
        peak = max(peak, value)
        largest = max(largest, peak - value)
    return largest


def stray_rises(time, gate, trip, level, after, window):
    """Rises of gate after a time with no rise of trip in the window before."""
    if window <= 0:
        raise MeasureError("--window must be positive")
    trips = [edge[0] for edge in crossings(time, trip, level) if edge[1]]
    count = 0
    for at, rising, _, _ in crossings(time, gate, level):
        if rising and at > after and not any(at - window <= t <= at for t in trips):
            count += 1
    return count


def value_at(values, index, fraction):
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def first_offtime(time, gate, ready, level, wake):
    """The off-time that starts with the rise of ready, gate being held low."""
    edges = [edge for edge in crossings(time, ready, level) if edge[0] > wake]
    rises = [edge for edge in edges if edge[1]]
    falls = [edge for edge in edges if not edge[1]]
    if len(rises) != 1 or falls:
        raise MeasureError(f"ready must rise once after the pd fall and stay high, found "
                           f"{len(rises)} rising and {len(falls)} falling edges")
    start, _, index, fraction = rises[0]
    if value_at(gate, index, fraction) > level:
        raise MeasureError("gate is high when ready rises, so the first off-time has no start")
    ends = [edge[0] for edge in crossings(time, gate, level) if edge[1] and edge[0] > start]
    if not ends:
        raise MeasureError("gate never rises after ready")
    return OffTime(start, ends[0], ends[0] - start, None, None, None)


def wake_figures(time, gate, pd, trip, ready, level, tolerance, window):
    falls = [edge for edge in crossings(time, pd, level) if not edge[1]]
    if len(falls) != 1:
        raise MeasureError(f"pd must fall exactly once, found {len(falls)} falling edges")
    wake = falls[0][0]

    # The first off-time starts at the edge where ready rises, with gate held
    # at 0 since power-down, so gate alone shows no start for it.
    first = first_offtime(time, gate, ready, level, wake)
    following = [first] + [offtime for offtime in find_offtimes(time, gate, level)
                           if offtime.start > first.start]
    if len(following) < SETTLED_LAST + 1:
        raise MeasureError(f"only {len(following)} off-times follow the pd fall, "
                           f"at least {SETTLED_LAST + 1} are needed")
    settled = sorted(offtime.toff for offtime in following[-SETTLED_LAST:])[SETTLED_LAST // 2]

    settling = None
    for offtime in reversed(following):
        if abs(offtime.toff - settled) > tolerance * settled:
            break
        settling = offtime
    if settling is None:
        raise MeasureError("the last off-time lies outside the tolerance band")

    return {
        "t_us":       (settling.start - wake) * 1e6,
        "ready_us":   (first.start - wake) * 1e6,
        "settled_ns": settled * 1e9,
        "count":      len(following),
        "stray_rises": stray_rises(time, gate, trip, level, wake, window),
    }


def pdpulse_figures(time, gate, pd, ton_end, level, ontime):
    """On-times after a pd pulse inside an on-time, and ton_end pulses that belong to none."""
    edges = crossings(time, pd, level)
    falls = [edge[0] for edge in edges if not edge[1]]
    if not falls:
        raise MeasureError("pd is never released")
    rises = [edge for edge in edges if edge[1] and edge[0] > falls[0]]
    if len(rises) != 1:
        raise MeasureError(f"pd must rise exactly once after its release, found {len(rises)} rises")
    pulse, _, index, fraction = rises[0]
    ends = [edge[0] for edge in edges if not edge[1] and edge[0] > pulse]
    if len(ends) != 1:
        raise MeasureError(f"pd must fall exactly once after the pulse starts, found {len(ends)} falls")
    if value_at(gate, index, fraction) < level:
        raise MeasureError("the pd pulse does not fall inside an on-time")

    ontimes = []
    rise = None
    for at, rising, _, _ in crossings(time, gate, level):
        if at <= ends[0]:
            continue
        if rising:
            rise = at
        elif rise is not None:
            ontimes.append(at - rise)
            rise = None
    if len(ontimes) < 2:
        raise MeasureError(f"only {len(ontimes)} on-times follow the pd pulse, at least 2 are needed")

    # A ton_end that rises with gate at 1 sooner than the on-time after
    # gate's rise cannot be that on-time's own.
    gate_rises = [at for at, rising, _, _ in crossings(time, gate, level) if rising]
    stale = after_rise = 0
    for at, rising, index, fraction in crossings(time, ton_end, level):
        if not rising or at <= pulse:
            continue
        if value_at(gate, index, fraction) < level:
            stale += 1
        elif at - max(rise for rise in gate_rises if rise <= at) < ontime:
            after_rise += 1
    return {
        "short_ontimes":    sum(1 for length in ontimes if length < ontime),
        "ontimes":          len(ontimes),
        "stale_seen":       stale,
        "stale_after_rise": after_rise,
    }


def parse_section(text):
    parts = text.split(":")
    if len(parts) != 6 or not parts[0]:
        raise MeasureError(f"section '{text}' is not NAME:T0:T1:N:max|min:SCALE")
    name, start, end, expected, mode, scale = parts
    try:
        start, end, scale = float(start), float(end), float(scale)
        expected = int(expected)
    except ValueError:
        raise MeasureError(f"section '{text}' holds a value that is not a number") from None
    if mode not in ("max", "min"):
        raise MeasureError(f"section '{text}' must select max or min")
    if not start < end or expected < 0:
        raise MeasureError(f"section '{text}' needs T0 < T1 and N >= 0")
    return name, start, end, expected, max if mode == "max" else min, scale


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(1)


def emit(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.9g}")


def load_wave(args, required, path=None):
    names = [name.strip() for name in args.names.split(",")]
    if not all(names) or len(set(names)) != len(names):
        raise MeasureError(f"--names '{args.names}' must list distinct signal names")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"--names lacks {', '.join(missing)}")
    if getattr(args, "vdd", 1.0) <= 0:
        raise MeasureError("--vdd must be positive")
    time, signals = read_wave(path or args.file, names, args.singlescale)
    return time, signals


def gate_offtimes(args, path=None):
    """The wave, with gate and vctrl at least, and the off-times that it holds."""
    time, signals = load_wave(args, ("gate", "vctrl"), path)
    return time, signals, find_offtimes(time, signals["gate"], args.vdd / 2, signals["vctrl"])


def run_sweep(args):
    emit(sweep_figures(read_sweep(args.file), args.low, args.high, args.step_max))
    return 0


def run_rundown(args):
    args.names = args.names or args.signal
    time, signals = load_wave(args, (args.signal,))
    emit({"rundown_mv": rundown(time, signals[args.signal], args.after) * 1e3})
    return 0


def run_offtimes(args):
    _, _, offtimes = gate_offtimes(args)
    print("# start end toff vctrl_start vctrl_min vctrl_max")
    for offtime in offtimes:
        print("# " + " ".join(f"{value:.9g}" for value in offtime))
    emit({"count": len(offtimes)})
    return 0


def run_topsweep(args):
    if len(args.expect) != len(args.file):
        raise MeasureError(f"--expect gives {len(args.expect)} counts for "
                           f"{len(args.file)} files")
    if min(args.expect) < 1:
        raise MeasureError("--expect must be at least 1 for every file")

    points = []
    for path, expect in zip(args.file, args.expect):
        found = level_points(gate_offtimes(args, path)[2])
        if len(found) > expect:
            raise MeasureError(f"{path}: found {len(found)} levels, more than the "
                               f"{expect} scheduled")
        points += found
    points.sort()
    for (vctrl, _), (following, _) in zip(points, points[1:]):
        if following - vctrl < LEVEL_MERGE:
            raise MeasureError(f"level {vctrl:.4f} V was swept twice")

    figures = {"levels": len(points), "misses": sum(args.expect) - len(points)}
    swept = sweep_figures(points, args.low, args.high, args.step_max)
    del swept["misses"]
    figures.update(swept)
    emit(figures)

    if figures["misses"]:
        print(f"error: {figures['misses']} scheduled levels have no steady off-time",
              file=sys.stderr)
        return 1
    return 0


def run_wake(args):
    time, signals = load_wave(args, ("gate", "pd", "trip", "ready"))
    if args.tolerance <= 0:
        raise MeasureError("--tolerance must be positive")
    emit(wake_figures(time, signals["gate"], signals["pd"], signals["trip"], signals["ready"],
                      args.vdd / 2, args.tolerance, args.window))
    return 0


def run_pdpulse(args):
    time, signals = load_wave(args, ("gate", "pd", "ton_end"))
    if args.ontime <= 0:
        raise MeasureError("--ontime must be positive")
    emit(pdpulse_figures(time, signals["gate"], signals["pd"], signals["ton_end"],
                         args.vdd / 2, args.ontime))
    return 0


def run_loop(args):
    sections = [parse_section(text) for text in args.section]
    names = [section[0] for section in sections]
    if len(set(names)) != len(names):
        raise MeasureError("section names must be distinct")
    time, signals, offtimes = gate_offtimes(args)

    figures = {}
    empty = []
    missed = 0
    for name, start, end, expected, select, scale in sections:
        inside = [offtime.toff for offtime in offtimes
                  if start <= offtime.start and offtime.end <= end]
        missed += max(0, expected - len(inside))
        if inside:
            figures[name] = select(inside) * scale
        else:
            empty.append(name)
    figures["missed"] = missed
    if "trip" in signals:
        figures["stray_rises"] = stray_rises(time, signals["gate"], signals["trip"],
                                             args.vdd / 2, time[0], args.window)
    emit(figures)

    if empty:
        print(f"error: no off-time inside section {', '.join(empty)}", file=sys.stderr)
        return 1
    return 0


def build_parser():
    parser = Parser(prog="weimod_measure.py",
                    description="Off-time figures from Weimod ngspice results.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, handler, wave=True, files=None):
        sub = commands.add_parser(name)
        sub.add_argument("file", nargs=files)
        sub.set_defaults(handler=handler)
        if wave:
            sub.add_argument("--singlescale", action="store_true",
                             help="one time column, as with set wr_singlescale")
        return sub

    def levels(sub):
        sub.add_argument("--low", type=float, default=400e-9)
        sub.add_argument("--high", type=float, default=2.5e-6)
        sub.add_argument("--step-max", type=float, default=0.0105)

    def window(sub):
        sub.add_argument("--window", type=float, default=50e-9,
                         help="with trip: time before a rise of gate in which a rise of trip explains it")

    def gate(sub, second):
        sub.add_argument("--names", required=True, help=f"column order, e.g. gate,{second}")
        sub.add_argument("--vdd", type=float, required=True)

    levels(command("sweep", run_sweep, wave=False))

    sub = command("rundown", run_rundown)
    sub.add_argument("--signal", required=True)
    sub.add_argument("--names", help="column order when the file holds several signals")
    sub.add_argument("--after", type=float, default=0.0)

    gate(command("offtimes", run_offtimes), "vctrl")

    sub = command("topsweep", run_topsweep, files="+")
    gate(sub, "vctrl")
    sub.add_argument("--expect", type=int, nargs="+", required=True,
                     help="levels scheduled in each file")
    levels(sub)

    sub = command("wake", run_wake)
    gate(sub, "pd,trip,ready")
    sub.add_argument("--tolerance", type=float, default=0.05)
    window(sub)

    sub = command("pdpulse", run_pdpulse)
    gate(sub, "pd,ton_end")
    sub.add_argument("--ontime", type=float, required=True,
                     help="shortest on-time that the timer allows, s")

    sub = command("loop", run_loop)
    gate(sub, "vctrl[,trip]")
    window(sub)
    sub.add_argument("--section", action="extend", nargs="+", required=True,
                     help="NAME:T0:T1:N:max|min:SCALE")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.handler(args)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
