#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_budget.py  Comparator offset budget from device sensitivities
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUNS     = load(ROOT / "ngspice_runs.py")
RunError = RUNS.RunError

CELL     = "weimod_comp"
GLOBALS  = "libs.tech/combined/continuous/models_global.spice"
FETS     = "libs.tech/combined/continuous/models_fet.spice"
KIT      = "sky130_fd_pr__"
REFERENCE = 0.5

# Bench nets for the ports of weimod_comp, in its port order
PORT_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inm": "vref",
             "ibias": "icmp", "pd": "pd", "pdb": "pdb", "out": "cmpout"}

FAILURES = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|"
                      r"no convergence|failed", re.IGNORECASE | re.MULTILINE)


# ==============================================================================
# Kit mismatch
# ==============================================================================

class Kit:
    """The kit's mismatch for one unit: a transistor's threshold sigma in V,
    from the kit's own delvto expression, and a resistor body's relative
    sigma, its matching constant over the root of its area."""

    def __init__(self, globals_path, fets_path):
        self.slopes = {}
        for match in re.finditer(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)",
                                 Path(globals_path).read_text(), re.MULTILINE):
            self.slopes[match.group(1)] = float(match.group(2))
        if not self.slopes:
            raise RunError(f"no mismatch slopes in {globals_path}")
        self.fets = Path(fets_path).read_text()
        self.shifts = {}

    def expressions(self, model):
        """swx_vth and delvto of a transistor's subcircuit in the kit."""
        block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", self.fets, re.MULTILINE | re.DOTALL)
        if not block:
            raise RunError(f"the kit has no subcircuit {model}")
        found = {}
        for name in ("swx_vth", "delvto"):
            match = re.search(rf"^\+\s*{name}\s*=\s*\{{([^}}]*)\}}", block.group(0), re.MULTILINE)
            if match:
                found[name] = match.group(1)
        if "delvto" not in found:
            raise RunError(f"{model} has no delvto in the kit")
        return found

    def evaluate(self, text, names):
        text = text.replace("AGAUSS(0,1.0,1)", "gauss")
        if not re.fullmatch(r"[\w\s.+\-*/(),]*", text):
            raise RunError(f"cannot evaluate the kit's expression {text}")
        known = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs}
        for name in set(re.findall(r"[A-Za-z_]\w*", text)) - set(known):
            known[name] = names.get(name, self.slopes.get(name, 0.0))
        return eval(text, {"__builtins__": {}}, known)

    def sigma(self, device):
        if device.kind == "res":
            key = "sw_mm_" + re.sub(r"_\d+p\d+$", "", device.model)
            if key not in self.slopes:
                raise RunError(f"the kit has no {key} for {device.name}")
            return self.slopes[key] / math.sqrt(device.area)
        size = (device.model, device.size("w"), device.size("l"),
                device.size("mult", 1) * device.size("m", 1))
        if size not in self.shifts:
            key = f"sw_mm_vth0_{device.model}"
            if key not in self.slopes:
                raise RunError(f"the kit has no {key} for {device.name}")
            found = self.expressions(device.model)
            shifts = []
            for gauss in (0.0, 1.0):
                names = {"l": size[2], "w": size[1], "mult": size[3], "gauss": gauss,
                         "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0}
                if "swx_vth" in found:
                    names["swx_vth"] = self.evaluate(found["swx_vth"], names)
                shifts.append(self.evaluate(found["delvto"], names))
            self.shifts[size] = abs(shifts[1] - shifts[0])
        return self.shifts[size]


# ==============================================================================
# Netlist
# ==============================================================================

class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.kind = "fet" if "fet_" in model else "res" if "__res_" in model else "other"

    def size(self, key, default=None):
        value = self.params.get(key, default)
        if value is None:
            raise RunError(f"{self.name}: no {key}")
        return float(value)

    @property
    def area(self):
        """W L mult in um2; a high-po unit takes its width from its name."""
        mult = self.size("mult", 1) * self.size("m", 1)
        if self.kind == "res":
            width = re.search(r"_(\d+)p(\d+)$", self.model)
            if not width:
                raise RunError(f"{self.name}: no width in {self.model}")
            return float(f"{width.group(1)}.{width.group(2)}") * self.size("l") * mult
        return self.size("w") * self.size("l") * mult

    @property
    def idle(self):
        """A dummy or a shorted piece carries no current."""
        if self.kind == "fet":
            return self.nets[0] == self.nets[2]
        return self.nets[0] == self.nets[1]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cell(text, cell=CELL):
    """Ports and element lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside and not keyword.startswith("."):
            body.append(fields)
    raise RunError(f"no complete .subckt {cell} in the netlist")


def parse_devices(body):
    devices = []
    for fields in body:
        if not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields[1:] if field.startswith(KIT)), None)
        if model is None:
            continue
        at = fields.index(model)
        params = {}
        for field in fields[at + 1:]:
            if "=" not in field:
                raise RunError(f"{fields[0]}: cannot read '{field}'")
            key, value = field.split("=", 1)
            params[key.lower()] = value
        devices.append(Device(fields[0], fields[1:at], model, params))
    return devices


# ==============================================================================
# Deck
# ==============================================================================

def net_count(fields):
    """How many of an element's fields after its name are nets."""
    kind = fields[0][0].lower()
    if kind == "x":
        return len([field for field in fields[1:] if "=" not in field]) - 1
    if kind == "m":
        return 4
    if kind in "crldvi":
        return 2
    raise RunError(f"{fields[0]}: no rule for this element")


def safe_nets(ports, body):
    """Bench names for the cell's nets: ports to the bench's, the rest made
    plain, so that every net reads back as v(name)."""
    names = dict(zip(ports, (PORT_NETS[port] for port in ports)))
    taken = set(names.values())
    for fields in body:
        for field in fields[1:1 + net_count(fields)]:
            if field in names:
                continue
            name = "c_" + re.sub(r"\W", "_", field)
            while name in taken:
                name += "_"
            names[field] = name
            taken.add(name)
    return names


def shifted_body(ports, body, devices):
    """The cell's elements at the top level, with a 0 V source in the gate of
    every transistor and at the first end of every resistor unit."""
    names = safe_nets(ports, body)
    shifted = {device.name: index for index, device in enumerate(devices)
               if device.kind in ("fet", "res") and not device.idle}
    lines, probes = [], []
    for fields in body:
        name = fields[0]
        out = [f"xc_{name}" if name.lower().startswith("x") else f"{name[0]}c_{name}"]
        count = net_count(fields)
        out += [names[field] for field in fields[1:1 + count]] + fields[1 + count:]
        if name in shifted:
            index = shifted[name]
            device = devices[index]
            slot = 2 if device.kind == "fet" else 1
            net = out[slot]
            out[slot] = f"s_{index}"
            lines.append(f"vs_{index} s_{index} {net} dc 0 ac 0")
            other = out[2] if device.kind == "res" else None
            probes.append((index, net, other))
        lines.append(" ".join(out))
    return lines, probes


def deck(lines, probes, found):
    volt = lambda net: "0" if net == "0" else f"v({net})"
    drops = "\n".join(f"let d_{index} = {volt(first)} - {volt(second)}\n"
                      f"echo \"drop {index} $&d_{index}\""
                      for index, first, second in probes if second)
    gains = "\n".join(f"alter @vs_{index}[acmag] = 1\nac lin 1 10 10\n"
                      f"let g = real(v(cmpout))\necho \"gain {index} $&g\"\n"
                      f"alter @vs_{index}[acmag] = 0"
                      for index, _, _ in probes)
    return f"""* offset_budget   trip-point sensitivities, weimod_comp
.param vdd=1.8
.csparam half={{vdd/2}}

vdd  vdd 0 {{vdd}}
vref vref 0 {REFERENCE}
vin  inp 0 dc {REFERENCE} ac 0
vpd  pd 0 0
vpdb pdb 0 {{vdd}}

* icmp of four mirror units, as in the trip-delay bench
iicmp nicmp 0 0.89u
xicmpdiode nicmp nicmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xicmp      icmp  nicmp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

{chr(10).join(lines)}

.control
set num_threads=1

* trip point, coarse then fine
dc vin 0.44 0.56 0.2m
meas dc coarse when v(cmpout)=half cross=1
let low = coarse - 0.4m
let high = coarse + 0.4m
dc vin $&low $&high 2u
meas dc vtrip when v(cmpout)=half cross=1
echo "trip $&vtrip"
alter @vin[dc] = vtrip

* small-signal gain from each source at the trip point
op
{drops}
alter @vin[acmag] = 1
ac lin 1 10 10
let g = real(v(cmpout))
echo "gain input $&g"
alter @vin[acmag] = 0
{gains}
.endc

.include {found["SIGNOFF_HEADER"]}
.include {found["SIGNOFF_NETLIST"]}
.end
"""


# ==============================================================================
# Budget
# ==============================================================================

def read_log(text, probes):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "trip":
            values[("trip", "")] = float(fields[1])
        elif len(fields) == 3 and fields[0] in ("drop", "gain"):
            values[(fields[0], fields[1])] = float(fields[2])
    wanted = [("trip", ""), ("gain", "input")]
    wanted += [("gain", str(index)) for index, _, _ in probes]
    wanted += [("drop", str(index)) for index, _, second in probes if second]
    missing = [f"{kind} {key}".strip() for kind, key in wanted if (kind, key) not in values]
    if missing:
        raise RunError(f"the log lacks {', '.join(missing[:5])}")
    if values[("gain", "input")] == 0:
        raise RunError("no gain from the input at the trip point")
    return values


def contributions(devices, probes, values, kit):
    """Each device's trip shift for one sigma of its own mismatch, in V."""
    gain = values[("gain", "input")]
    rows = []
    for index, _, second in probes:
        device = devices[index]
        ratio = values[("gain", str(index))] / gain
        sigma = kit.sigma(device)
        if device.kind == "fet":
            # a higher threshold acts as a lower nfet gate or a higher pfet gate
            sense = -ratio * (1 if device.model.startswith(KIT + "pfet") else -1)
        else:
            # a higher resistance acts as a source against the unit's drop
            sense = ratio * values[("drop", str(index))]
        rows.append((device, sense, sigma))
    return rows


def resistor_strings(devices):
    """Series units, joined through the nets that only two units touch."""
    ends = {}
    for device in devices:
        for net in device.nets[:2] if device.kind == "res" else device.nets:
            ends[net] = ends.get(net, 0) + (1 if device.kind == "res" else 2)
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    inner = {}
    for device in devices:
        if device.kind == "res":
            inner[device.name] = [net for net in device.nets[:2] if ends[net] == 2]
            if len(inner[device.name]) == 2:
                parent[root(inner[device.name][0])] = root(inner[device.name][1])
    return lambda device: root(inner[device.name][0]) if inner[device.name] else device.name


def group_of(device, string_of):
    """A key shared by the units of one device and a name to print."""
    label = "" if re.fullmatch(r"[xX]\d+", device.name) else re.sub(r"\[\d+\]$", "", device.name)[1:]
    model = device.model[len(KIT):]
    if device.kind == "res":
        return ("res", string_of(device)), label or "resistor string"
    gate, ends = device.nets[1], " ".join(sorted(device.nets[0:3:2]))
    return (model, gate, ends, device.area), label or f"{gate} {ends}"


def budget(devices, rows):
    string_of = resistor_strings(devices)
    groups = {}
    for device, sense, sigma in rows:
        key, label = group_of(device, string_of)
        entry = groups.setdefault(key, {"label": label, "device": device, "units": 0,
                                        "sense": 0.0, "sigma": sigma, "square": 0.0})
        entry["units"] += 1
        entry["sense"] += sense
        entry["square"] += (sense * sigma) ** 2
    return sorted(groups.values(), key=lambda entry: -entry["square"])


def write_table(path, groups, values, corner):
    """Per group: units, unit size, trip shift per unit for a 1 mV threshold
    or a 1 % resistance step, a unit's sigma, and the group's offset."""
    total = math.sqrt(sum(entry["square"] for entry in groups))
    with open(path, "w") as handle:
        handle.write(f"# corner {corner}, trip at {values[('trip', '')] * 1e3:.3f} mV\n")
        handle.write(f"# {'group':12s} {'model':16s} {'units':>5s} {'W/L':>9s} "
                     f"{'shift':>8s} {'sigma':>9s} {'offset_mv':>9s}\n")
        for entry in groups:
            device = entry["device"]
            unit = entry["sense"] / entry["units"]
            if device.kind == "fet":
                size = f"{device.size('w'):g}/{device.size('l'):g}"
                shift, sigma = f"{unit:+.3f}", f"{entry['sigma'] * 1e3:.2f}mV"
            else:
                size = f"{device.area / device.size('l'):g}/{device.size('l'):g}"
                shift, sigma = f"{unit * 10:+.3f}", f"{entry['sigma'] * 100:.2f}%"
            handle.write(f"{entry['label']:14s} {device.model[len(KIT):]:16s} "
                         f"{entry['units']:5d} {size:>9s} {shift:>8s} {sigma:>9s} "
                         f"{math.sqrt(entry['square']) * 1e3:9.3f}\n")
        handle.write(f"# rss {total * 1e3:.3f} mV\n")


def figures(groups):
    """The whole budget, the input pair and everything behind it, in mV."""
    pair = [entry for entry in groups if entry["device"].kind == "fet"
            and entry["device"].nets[1] in ("inp", "inm")]
    if len(pair) != 2:
        raise RunError(f"expected the two halves of the input pair, found {len(pair)} groups")
    rest = [entry for entry in groups if entry not in pair]
    rss = lambda entries: math.sqrt(sum(entry["square"] for entry in entries)) * 1e3
    return {"budget_mv": rss(groups), "pair_mv": rss(pair), "rest_mv": rss(rest)}


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        found = RUNS.settings(os.environ)
        root = Path(found["PDK_ROOT"]) / found["PDK"]
        kit = Kit(root / GLOBALS, root / FETS)
        ports, body = read_cell(Path(found["SIGNOFF_NETLIST"]).read_text())
        unknown = [port for port in ports if port not in PORT_NETS]
        if unknown:
            raise RunError(f"{CELL} has ports the bench does not drive: {' '.join(unknown)}")
        devices = parse_devices(body)
        lines, probes = shifted_body(ports, body, devices)
        folder = Path(found["SIGNOFF_DIR"])
        deck_path = folder / "offset_budget.cir"
        log_path = folder / "offset_budget.log"
        deck_path.write_text(deck(lines, probes, found))
        # ngspice's notes on stderr would split the echoed lines, so they
        # go to a log of their own, which is checked too.
        notes_path = folder / "offset_budget.err"
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                    stdout=log, stderr=notes).returncode
        problems = RUNS.log_problems(log_path, status, FAILURES)
        problems += RUNS.log_problems(notes_path, 0, FAILURES)
        if problems:
            raise RunError(f"{deck_path.name}: {'; '.join(problems)}")
        values = read_log(log_path.read_text(errors="replace"), probes)
        groups = budget(devices, contributions(devices, probes, values, kit))
        write_table(folder / "offset_budget.txt", groups, values,
                    os.environ.get("SIGNOFF_CORNER", "?"))
        for name, value in figures(groups).items():
            print(f"{name} = {value:.3f}")
    except (RunError, OSError) as exc:
        print(f"offset_budget: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
