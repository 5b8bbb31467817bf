#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# topsweep_schedule.py  Whole-circuit sweep deck generator
# ------------------------------------------------------------------------------

import argparse
import sys
import textwrap
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ==============================================================================
# Schedule
# ==============================================================================

PARTS         = 4
PERIOD        = 50e-9
CLOCK_DELAY   = 25e-9
EDGE          = 1e-9
RELEASE       = 0.3e-6
WAKE_SETTLE   = 2.0e-6

# Short gaps between a trip and the next request are safe. Cutting the gap
# from 1 us to 0.1 us lengthens the next off-time by 0.014 % at 0.15 V and by
# 0.03 % at 0.9 V, against the 0.1 % fall that counts as a drop.
# A step into full diversion is the exception: x then falls by about 1 V
# over about 1 us, and the first off-time after the step differs from the
# steady one by that fall's coupling to the ramp, -0.08 % at 0.89 V at tt
# (design notes, 37).
LEVEL_SETTLE  = 0.2e-6
WINDOW_MARGIN = 1.1
WINDOW_TAIL   = 0.15e-6

# Against a 0.5 ns ceiling, 2 ns moved the off-time by at most 0.01 % (floor,
# 0.9 V and plateau) and took a tenth fewer Newton iterations than 1 ns, but
# with a 2 ns ceiling a flip-flop of the controller flipped with its clock
# low in the wake bench at fs, 1.62 V, 85 C, so every bench with the
# controller in it keeps to 1 ns (design notes, 19).
MAX_STEP      = 1e-9

# Off-time equation at tt
# KNEE and FULL are fitted to the core sweep at tt with the drawn cells
# extracted: the estimate lies between 1 % under and 23 % over every point,
# and the windows still hold the trips of a curve 3 mV further left.
# PLATEAU is 3 % above that sweep's, for the comparator's own extraction.
FLOOR         = 175.5e-9
PLATEAU       = 5.2e-6
KNEE          = 0.51
FULL          = 0.878
RAMP_TIME     = (PLATEAU - FLOOR) * 31 / 30
DRIVER_DELAY  = FLOOR - RAMP_TIME / 31

Step = namedtuple("Step", "level time edge")
Part = namedtuple("Part", "number steps stop")


def offtime_estimate(vctrl):
    share = min(max((vctrl - KNEE) / (FULL - KNEE), 0.0), 1.0) ** 2
    return RAMP_TIME / (31 - 30 * share) + DRIVER_DELAY


def window(level):
    return WINDOW_MARGIN * offtime_estimate(level) + WINDOW_TAIL


def millivolts(start, stop, step):
    return list(range(start, stop + 1, step))


# The plateau is flat from 0.89 V at tt, so above the fine region only three
# levels are kept, up to the top of the range.
def sweep_levels():
    coarse = millivolts(0, 700, 50)
    steep = millivolts(750, 890, 5)
    plateau = [1000, 1100, 1200]
    return [level / 1000 for level in coarse + steep + plateau]


def clock_edge(index):
    return CLOCK_DELAY + EDGE / 2 + index * PERIOD


def first_edge_after(time):
    index = 0
    while clock_edge(index) < time:
        index += 1
    return index


# gate stays high after the pd release until the first request, and vctrl
# holds the first level from the start.
def schedule(levels):
    steps = []
    time = RELEASE + WAKE_SETTLE
    for level in levels:
        edge = first_edge_after(time + LEVEL_SETTLE)
        steps.append(Step(level, time, edge))
        time = clock_edge(edge) + window(level)
    return steps, time


# Levels are dealt out longest window first, each to the part with the least
# time so far, so the parts end within a level of each other.
def split(levels, count):
    loads = [0.0] * count
    shares = [[] for _ in range(count)]
    for level in sorted(levels, key=window, reverse=True):
        index = loads.index(min(loads))
        shares[index].append(level)
        loads[index] += window(level)
    return [sorted(share) for share in shares]


def parts(levels, count=PARTS):
    if count < 1:
        raise ValueError("the sweep needs at least one part")
    if len(levels) < count:
        raise ValueError(f"{len(levels)} levels cannot fill {count} parts")
    return [Part(number, *schedule(share))
            for number, share in enumerate(split(levels, count), 1)]


def deck_path(number):
    return ROOT / "benches" / f"topsweep_{number}.sp"


# ==============================================================================
# Deck
# ==============================================================================

def nanoseconds(time):
    return f"{time * 1e9:.1f}n"


def pwl(pairs, first, indent):
    lines = [first]
    for time, value in pairs:
        pair = f"{nanoseconds(time)} {value}"
        if len(lines[-1]) + len(pair) > 77:
            lines.append(indent)
        lines[-1] += pair + " "
    return "\n".join(line.rstrip() for line in lines)


def vctrl_pairs(steps):
    pairs = [(0.0, f"{steps[0].level:.3f}")]
    previous = steps[0].level
    for step in steps[1:]:
        pairs += [(step.time, f"{previous:.3f}"), (step.time + EDGE, f"{step.level:.3f}")]
        previous = step.level
    return pairs


def request_pairs(steps):
    # The request is placed between clock edges, one full period wide, so
    # exactly one rising edge samples it with half a period of setup and hold.
    pairs = [(0.0, "0")]
    for step in steps:
        rise = clock_edge(step.edge) - PERIOD / 2
        fall = clock_edge(step.edge) + PERIOD / 2
        pairs += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return pairs


def deck(part, count):
    steps, stop = part.steps, part.stop
    vctrl = pwl(vctrl_pairs(steps), "alter @vvctrl[pwl] = [ ", "+ ") + " ]"
    request = pwl(request_pairs(steps), "vton ton_src 0 pwl(", "+ ") + ")"
    levels = ", ".join(f"{step.level:.3f}" for step in steps)
    levels = "\n".join("* " + line for line in textwrap.wrap(levels, 76))
    clock = " ".join(nanoseconds(time) for time in
                     (CLOCK_DELAY, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD))

    return f"""\
* topsweep_{part.number}.sp   Whole-circuit off-time sweep, part {part.number} of {count}, weimod
* ----------------------------------------------------------------------------
* Generated by scripts/topsweep_schedule.py, do not edit.
* {len(steps)} levels in V, one requested off-time each:
{levels}

.param vdd=1.8 vc=0
.include spice/weimod_core.spice
.include spice/weimod.spice
.include benches/common.spice
.csparam half={{vdd/2}}

* digital inputs through kit buffers
vclk clk_src 0 pulse(0 {{vdd}} {clock})
vpd  pd_src  0 pwl(0 {{vdd}} {nanoseconds(RELEASE)} {{vdd}} {nanoseconds(RELEASE + EDGE)} 0)
{request}
xbclk clk_src 0 0 vdd vdd clk     sky130_fd_sc_hd__buf_2
xbpd  pd_src  0 0 vdd vdd pd      sky130_fd_sc_hd__buf_2
xbton ton_src 0 0 vdd vdd ton_end sky130_fd_sc_hd__buf_2

* gate load
xgateload gate 0 0 vdd vdd gate_b sky130_fd_sc_hd__inv_1

xdut vdd 0 vctrl ibias vref pd clk ton_end gate ready tmax weimod

.control
set num_threads=1
save v(gate) v(vctrl)

* vctrl staircase
* vvctrl is a DC source in common.spice, so its staircase is set with alter.
{vctrl}

tran 1n {nanoseconds(stop)} 0 {nanoseconds(MAX_STEP)}
wrdata topsweep_{part.number}.txt v(gate) v(vctrl)
.endc
.end
"""


def decks(levels=None, count=PARTS):
    built = parts(levels or sweep_levels(), count)
    return [(deck_path(part.number), part, deck(part, count)) for part in built]


# ==============================================================================
# Command line
# ==============================================================================

def level_list(text):
    try:
        levels = [float(level) for level in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") from None
    if any(following <= level for level, following in zip(levels, levels[1:])):
        raise argparse.ArgumentTypeError("levels must rise")
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the whole-circuit sweep decks.")
    parser.add_argument("--output", type=Path,
                        help="folder for the decks, benches/ by default")
    parser.add_argument("--levels", type=level_list,
                        help="comma-separated levels in V, for a short trial")
    parser.add_argument("--parts", type=int, default=PARTS)
    args = parser.parse_args(argv)

    try:
        written = decks(args.levels, args.parts)
    except ValueError as exc:
        parser.error(str(exc))

    for path, part, text in written:
        if args.output:
            path = args.output / path.name
        path.write_text(text)
        print(f"{path}: {len(part.steps)} levels, {part.stop * 1e6:.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
