#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# weimod_coupling.py  Wiring capacitance of one net to others
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")
CARDS = (".subckt", ".ends", ".end")
ELEMENTS = "CRXMDQ"


class CouplingError(Exception):
    pass


# ==============================================================================
# Netlist
# ==============================================================================

def parse_value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_of(node):
    """Net of a node, with the pieces of a net split by resistance joined."""
    return node.split("__")[0]


def logical_lines(path):
    """Lines of a SPICE netlist with continuations joined, and their numbers."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise CouplingError(f"cannot read {path}: {exc.strerror}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation with nothing before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def read_netlist(path):
    """Nets named in a netlist, and the capacitors between pairs of nets."""
    nets = set()
    capacitors = []
    subcircuits = 0
    for number, line in logical_lines(path):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        card = fields[0].lower()
        if card.startswith("."):
            if card not in CARDS:
                raise CouplingError(f"{path}:{number}: unexpected card '{fields[0]}'")
            if card == ".subckt":
                subcircuits += 1
                nets.update(net_of(node) for node in fields[2:] if "=" not in node)
            continue
        letter = card[0].upper()
        if letter not in ELEMENTS:
            raise CouplingError(f"{path}:{number}: cannot parse '{line[:60]}'")
        nodes = [field for field in fields[1:] if "=" not in field]
        if letter in "XMDQ":
            nets.update(net_of(node) for node in nodes[:-1])
            continue
        if len(nodes) < 3:
            raise CouplingError(f"{path}:{number}: cannot parse '{line[:60]}'")
        first, second = net_of(nodes[0]), net_of(nodes[1])
        nets.update((first, second))
        if letter == "R":
            continue
        try:
            value = parse_value(nodes[2])
        except ValueError:
            raise CouplingError(f"{path}:{number}: capacitance '{nodes[2]}' is not a number") from None
        if value < 0:
            raise CouplingError(f"{path}:{number}: negative capacitance {nodes[2]}")
        capacitors.append((first, second, value))

    if subcircuits > 1:
        raise CouplingError(f"{path}: {subcircuits} subcircuits, expected one cell")
    if not capacitors:
        raise CouplingError(f"{path}: no capacitor")
    return nets, capacitors


# ==============================================================================
# Coupling
# ==============================================================================

def coupling(nets, capacitors, net, others):
    """Capacitance from NET to each of OTHERS, in fF."""
    for name in (net, *others):
        if name not in nets:
            raise CouplingError(f"no net {name} in the netlist")
    totals = {name: 0.0 for name in others}
    found = False
    for first, second, value in capacitors:
        if first == second or net not in (first, second):
            continue
        found = True
        other = second if first == net else first
        if other in totals:
            totals[other] += value * 1e15
    if not found:
        raise CouplingError(f"no capacitor on {net}")
    return totals


def figures(nets, capacitors, net, supply, ground):
    totals = coupling(nets, capacitors, net, supply + ground)
    result = {f"{name}_ff": totals[name] for name in supply}
    result["supply_ff"] = sum(totals[name] for name in supply)
    result.update({f"{name}_ff": totals[name] for name in ground})
    return result


# ==============================================================================
# Command line
# ==============================================================================

def names(text):
    listed = [name for name in text.split(",") if name]
    if not listed:
        raise argparse.ArgumentTypeError("no net named")
    return listed


def build_parser():
    parser = argparse.ArgumentParser(
        prog="weimod_coupling.py",
        description="Extracted capacitance of one net to the supply, the nets that "
                    "follow it and ground, in fF.")
    parser.add_argument("netlist")
    parser.add_argument("--net", required=True)
    parser.add_argument("--supply", type=names, required=True,
                        help="vdd and the nets that follow it, e.g. vdd,vbp; also summed")
    parser.add_argument("--ground", type=names, default=[], help="e.g. vss")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    listed = args.supply + args.ground
    if args.net in listed or len(set(listed)) != len(listed):
        print("error: every net must be named once", file=sys.stderr)
        return 1
    try:
        nets, capacitors = read_netlist(args.netlist)
        values = figures(nets, capacitors, args.net, args.supply, args.ground)
    except CouplingError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
