#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# antenna_check.py    Kit antenna rules on the drawn leaf cells
# -----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
MAGIC_SCRIPT = ROOT / "scripts" / "antenna_check.tcl"
CELLS        = ["weimod_tcap", "weimod_steer", "weimod_mirror", "weimod_comp"]
TECH         = "libs.tech/magic/sky130A.tech"        # under the kit
MAGICRC      = "libs.tech/magic/sky130A.magicrc"
MOS_CLASSES  = ("fet", "mosfet", "msubckt", "asymmetric")
METAL_PLANES = ("metal1", "metal2", "metal3", "metal4", "metal5")
TIMEOUT      = 300        # s, one Magic run

# Magic reports an antenna ratio only where it breaks its limit.  The survey
# run divides every rule of the kit by SURVEY_SCALE, so that each gate net
# reports on each plane it reaches.  Magic's effective ratio is a sum of
# areas over rules times the largest rule, so it is unchanged by a common
# factor, and a ratio breaks the kit's rule exactly when it exceeds the
# survey's limit times SURVEY_SCALE.
SURVEY_SCALE = 1e6


class CheckError(Exception):
    pass


# =============================================================================
# Kit rules
# =============================================================================

ANTENNA_RULE = re.compile(r"^(\s*antenna\s+\S+\s+(?:surface|sidewall)\s+)(\S.*)$")


def scaled_rules(tech_text, factor):
    lines = []
    rules = 0
    for line in tech_text.splitlines():
        match = ANTENNA_RULE.match(line)
        if match:
            values = []
            for value in match.group(2).split():
                if value == "none":
                    values.append(value)
                    continue
                try:
                    values.append(repr(float(value) / factor))
                except ValueError:
                    raise CheckError(f"antenna rule not understood: {line.strip()}")
            line = match.group(1) + " ".join(values)
            rules += 1
        lines.append(line)
    if rules == 0:
        raise CheckError("the kit's tech file has no antenna rules")
    return "\n".join(lines) + "\n"


# Resistance classes of the first extraction style, in the order of the area
# and perimeter columns of the extracted file's node lines
def resist_classes(tech_text):
    classes = []
    in_extract = False
    for line in tech_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "extract":
            in_extract = True
        elif not in_extract:
            continue
        elif words[0] == "resist" and len(words) >= 3:
            types, _, plane = words[1].partition("/")
            classes.append((types.strip("()"), plane, float(words[2])))
        elif classes:
            break
    if not classes:
        raise CheckError("the kit's tech file has no extraction resistance classes")
    return classes


def is_diffusion(resist_class):
    types, plane, _ = resist_class
    return plane == "active" and "diff" in types


# =============================================================================
# Magic output
# =============================================================================

REPORT_LINES = (
    ("plane", re.compile(r"Antenna violation detected at plane (\S.*)$")),
    ("ratio", re.compile(r"Effective antenna ratio (\S+) > limit (\S+)$")),
    ("gate",  re.compile(r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
    ("wire",  re.compile(r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$")),
)
SKIPPED_LINES = re.compile(r"Cell: \S+$|Total of \d+ warnings?\.$")


def to_float(text, line):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"unparsed line: {line}")


# Violation reports of antennacheck debug, from Magic's standard error
def parse_report(text):
    reports = []
    expected = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or (expected == 0 and SKIPPED_LINES.match(line)):
            continue
        key, pattern = REPORT_LINES[expected]
        match = pattern.match(line)
        if not match:
            raise CheckError(f"unparsed line: {line}")
        if key == "plane":
            report = {"plane": match.group(1)}
        elif key == "ratio":
            report["ratio"] = to_float(match.group(1), line)
            report["limit"] = to_float(match.group(2), line)
        elif key == "gate":
            report["gate"] = tuple(int(value) for value in match.groups())
        else:
            reports.append(report)
        expected = (expected + 1) % len(REPORT_LINES)
    if expected != 0:
        raise CheckError("antennacheck report ends inside a violation")
    return reports


def parse_markers(text):
    if "antennacheck finished." not in text.splitlines():
        raise CheckError("antennacheck did not finish")
    if "antenna_check: done" not in text.splitlines():
        raise CheckError("the Magic script stopped before its end")
    units = re.findall(r"^antenna_check: unit (\S+)$", text, re.MULTILINE)
    if len(units) != 1:
        raise CheckError("no drawing unit in Magic's output")
    unit = to_float(units[0], units[0])
    if unit <= 0:
        raise CheckError(f"drawing unit {unit} not positive")
    return round(unit, 9)


# =============================================================================
# Extracted cell
# =============================================================================

def parse_ext(text, classes):
    ports = []
    nodes = {}
    alias = {}
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        kind = words[0]

        if kind == "resistclasses":
            values = [float(value) for value in words[1:]]
            if values != [value for _, _, value in classes]:
                raise CheckError("resistance classes differ from the kit's tech file")

        elif kind == "port":
            match = re.match(r'port "([^"]+)"', line)
            if not match:
                raise CheckError(f"unparsed line: {line}")
            ports.append(match.group(1))

        elif kind in ("node", "substrate"):
            match = re.match(r'\w+ "([^"]+)" (.*)$', line)
            fields = match.group(2).split() if match else []
            if len(fields) != 5 + 2 * len(classes):
                raise CheckError(f"unparsed line: {line}")
            try:
                numbers = [int(value) for value in fields[5:]]
            except ValueError:
                raise CheckError(f"unparsed line: {line}")
            nodes[match.group(1)] = {"area": numbers[0::2], "gate": 0, "diffusion": False}

        elif kind == "equiv":
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 2:
                raise CheckError(f"unparsed line: {line}")
            alias[names[1]] = names[0]

        elif kind == "device":
            head = line.split('"', 1)[0].split()
            names = re.findall(r'"([^"]+)"', line)
            if len(head) < 7 or len(names) < 2:
                raise CheckError(f"unparsed line: {line}")
            parameters = dict(word.split("=", 1) for word in head[7:] if "=" in word)
            try:
                corner = (int(head[3]), int(head[4]))
            except ValueError:
                raise CheckError(f"unparsed line: {line}")
            devices.append({"class": head[1], "model": head[2], "corner": corner,
                            "parameters": parameters, "terminals": names[1:]})

    def canonical(name):
        seen = set()
        while name in alias and name not in seen:
            seen.add(name)
            name = alias[name]
        return name

    for device in devices:
        device["terminals"] = [canonical(name) for name in device["terminals"]]
        for name in device["terminals"]:
            if name not in nodes:
                raise CheckError(f"device terminal on unknown net {name}")
    ports = [(port, canonical(port)) for port in ports]
    for port, net in ports:
        if net not in nodes:
            raise CheckError(f"port {port} on no extracted net")
    return ports, nodes, devices


def gate_nets(nodes, devices, classes, unit):
    diffusion = [index for index, resist_class in enumerate(classes)
                 if is_diffusion(resist_class)]
    for node in nodes.values():
        node["diffusion"] = any(node["area"][index] for index in diffusion)

    for device in devices:
        if device["class"] not in MOS_CLASSES:
            continue
        try:
            width = float(device["parameters"]["w"])
            length = float(device["parameters"]["l"])
        except (KeyError, ValueError):
            raise CheckError(f"{device['model']} at {device['corner']} has no w and l")
        gate, *channel = device["terminals"]
        nodes[gate]["gate"] += width * length * unit ** 2
        for name in channel:
            nodes[name]["diffusion"] = True


def metal_area(node, classes, planes, unit):
    return sum(area for area, (_, plane, _) in zip(node["area"], classes)
               if plane in planes) * unit ** 2


# The net of a reported gate: the one MOS device whose corner lies in its rect
def net_of_gate(rect, devices):
    left, bottom, right, top = rect
    nets = {device["terminals"][0] for device in devices
            if device["class"] in MOS_CLASSES
            and left <= device["corner"][0] < right
            and bottom <= device["corner"][1] < top}
    if len(nets) != 1:
        raise CheckError(f"gate rect {rect} matches {len(nets)} gate nets")
    return nets.pop()


# =============================================================================
# Magic runs
# =============================================================================

def run_magic(cell, gds, folder, kit, tech=None):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    env = dict(os.environ, ANTENNA_CELL=cell, ANTENNA_GDS=str(gds.resolve()),
               PDK_ROOT=str(kit.parent))
    env.pop("ANTENNA_TECH", None)
    if tech is not None:
        env["ANTENNA_TECH"] = str(tech.resolve())
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit / MAGICRC),
               str(MAGIC_SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"magic: {error}")
    (folder / "magic.log").write_text(result.stdout)
    (folder / "magic.err").write_text(result.stderr)
    if result.returncode != 0:
        raise CheckError(f"magic exited with status {result.returncode}, see {folder}")
    reports = parse_report(result.stderr)
    unit = parse_markers(result.stdout)
    ext = folder / f"{cell}_flat.ext"
    if not ext.is_file():
        raise CheckError(f"no extracted file {ext}")
    return unit, reports, ext.read_text()


def check_cell(cell, gds, folder, kit, classes, survey_tech):
    if not gds.is_file():
        raise CheckError(f"{gds}: missing, run make layout")

    unit, kit_reports, ext_text = run_magic(cell, gds, folder / "kit", kit)
    ports, nodes, devices = parse_ext(ext_text, classes)
    gate_nets(nodes, devices, classes, unit)
    violations = [dict(report, net=net_of_gate(report["gate"], devices))
                  for report in kit_reports]

    _, survey, ext_text = run_magic(cell, gds, folder / "survey", kit, survey_tech)
    _, _, survey_devices = parse_ext(ext_text, classes)
    if not survey:
        raise CheckError("the survey run reports no gate net")
    for report in survey:
        report["net"] = net_of_gate(report["gate"], survey_devices)
        report["limit"] *= SURVEY_SCALE

    # The survey must find exactly the kit run's violations.
    over = [report for report in survey if report["ratio"] > report["limit"]]
    found = sorted((report["net"], report["plane"], report["ratio"]) for report in over)
    expected = sorted((report["net"], report["plane"], report["ratio"])
                      for report in violations)
    if [item[:2] for item in found] != [item[:2] for item in expected] or any(
            abs(a[2] - b[2]) > 1e-4 * b[2] for a, b in zip(found, expected)):
        raise CheckError("the survey run disagrees with the kit's own run")

    worst = max(survey, key=lambda report: report["ratio"] / report["limit"])
    gate_only = []
    for port, net in sorted(ports):
        node = nodes[net]
        if node["gate"] == 0 or node["diffusion"]:
            continue
        reports = [report for report in survey if report["net"] == net]
        if not reports:
            raise CheckError(f"the survey run reports nothing on port {port}")
        gate_only.append({
            "port": port, "gate": node["gate"],
            "li": metal_area(node, classes, ("locali",), unit),
            "metal": metal_area(node, classes, METAL_PLANES, unit),
            "worst": max(reports, key=lambda report: report["ratio"] / report["limit"]),
        })
    return {"violations": violations, "worst": worst, "ports": gate_only}


# =============================================================================
# Report
# =============================================================================

def print_results(results):
    print(f"{'cell':<15}{'violations':>10}{'worst ratio':>13}{'limit':>8}  {'plane':<16}net")
    for cell, result in results.items():
        worst = result["worst"]
        print(f"{cell:<15}{len(result['violations']):>10}{worst['ratio']:>13.1f}"
              f"{worst['limit']:>8.0f}  {worst['plane']:<16}{worst['net']}")

    violations = [(cell, report) for cell, result in results.items()
                  for report in result["violations"]]
    if violations:
        print()
        print("Violations of the kit's antenna rules")
        print(f"{'cell':<15}{'net':<8}{'plane':<16}{'ratio':>8}{'limit':>8}")
        for cell, report in violations:
            print(f"{cell:<15}{report['net']:<8}{report['plane']:<16}"
                  f"{report['ratio']:>8.1f}{report['limit']:>8.0f}")

    print()
    print("Ports that reach only gates")
    print(f"{'cell':<15}{'port':<8}{'gate um2':>10}{'li um2':>9}{'metal um2':>11}"
          f"{'worst ratio':>13}{'limit':>8}  plane")
    for cell, result in results.items():
        for port in result["ports"]:
            worst = port["worst"]
            print(f"{cell:<15}{port['port']:<8}{port['gate']:>10.3f}{port['li']:>9.2f}"
                  f"{port['metal']:>11.2f}{worst['ratio']:>13.1f}{worst['limit']:>8.0f}"
                  f"  {worst['plane']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on drawn cells")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds-dir", type=Path, default=Path("build/layout"))
    parser.add_argument("--out", type=Path, default=Path("build/antenna"))
    parser.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"))
    parser.add_argument("--pdk-root", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    args = parser.parse_args(argv)

    kit = args.pdk_root / args.pdk
    survey_tech = args.out / "survey.tech"
    try:
        tech_text = (kit / TECH).read_text()
    except OSError as error:
        print(f"antenna_check: cannot read {kit / TECH}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        classes = resist_classes(tech_text)
        args.out.mkdir(parents=True, exist_ok=True)
        survey_tech.write_text(scaled_rules(tech_text, SURVEY_SCALE))
    except (OSError, CheckError) as error:
        print(f"antenna_check: {error}", file=sys.stderr)
        return 1

    results = {}
    failed = []
    for cell in args.cells:
        try:
            results[cell] = check_cell(cell, args.gds_dir / f"{cell}.gds", args.out / cell,
                                       kit, classes, survey_tech)
        except CheckError as error:
            failed.append(cell)
            print(f"antenna_check: {cell} not checked: {error}", file=sys.stderr)

    if results:
        print_results(results)
    if failed:
        print(f"antenna_check: {len(failed)} of {len(args.cells)} cells not checked",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
