#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# schematics.py   Writes the leaf-cell xschem schematics and symbols
# ----------------------------------------------------------------------------
"""Run from the repository root: python3 cells/schematics.py. The .sch and .sym
files beside this script are its output and are committed with it."""

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
DIFF = 0.29  # sky130 source/drain extension for one finger, um

# ============================================================================
# Device records
# ============================================================================


class Fet:
    """One transistor: terminals d g s b, size in um, and the reason for it."""

    def __init__(self, name, model, d, g, s, b, w, l, why):
        self.name, self.model = name, model
        self.nets = {"D": d, "G": g, "S": s, "B": b}
        self.w, self.l, self.why = w, l, why

    def attributes(self):
        area, perim = self.w * DIFF, 2 * (self.w + DIFF)
        return (f"name={self.name} L={fmt(self.l)} W={fmt(self.w)} nf=1 mult=1 "
                f"ad={fmt(area)} pd={fmt(perim)} as={fmt(area)} ps={fmt(perim)} "
                f"nrd={fmt(DIFF / self.w)} nrs={fmt(DIFF / self.w)} sa=0 sb=0 sd=0 "
                f"model={self.model} spiceprefix=X")

    def symbol(self):
        return f"sky130_fd_pr/{self.model}.sym"

    def pins(self):
        top, bottom = ("D", "S") if self.model.startswith("nfet") else ("S", "D")
        return {top: (20, -30), "G": (-20, 0), "B": (20, 0), bottom: (20, 30)}


class Mim:
    """One cap_mim_m3_1 plate; c0 is the top plate."""

    def __init__(self, name, top, bottom, w, l, why):
        self.name, self.nets = name, {"c0": top, "c1": bottom}
        self.w, self.l, self.why = w, l, why

    def attributes(self):
        return f"name={self.name} model=cap_mim_m3_1 W={fmt(self.w)} L={fmt(self.l)} MF=1 spiceprefix=X"

    def symbol(self):
        return "sky130_fd_pr/cap_mim_m3_1.sym"

    def pins(self):
        return {"c0": (0, -30), "c1": (0, 30)}


def fmt(value):
    return f"{value:.6g}"


def nfet(*args):
    return Fet(args[0], "nfet_01v8", *args[1:])


def pfet(*args):
    return Fet(args[0], "pfet_01v8", *args[1:])


def pfet_lvt(*args):
    return Fet(args[0], "pfet_01v8_lvt", *args[1:])


# ============================================================================
# Block sizes
# ============================================================================

UNIT_W, UNIT_L = 2.0, 4.0        # mirror unit, 0.222 uA
CASC_W, CASC_L = 2.0, 1.0        # cascode per unit
M1_W, M1_L = 2.5, 8.0            # steering device
MIM_SIDE = 15.66                 # four plates of (15.66 + 0.15)^2 um^2 at 2 fF/um^2
VBC_W, VBC_L = 0.42, 16.0          # vbc diode


def mirror():
    devices = [pfet(f"MR{k}", "xr", "vbp", "vdd", "vdd", UNIT_W, UNIT_L,
                    "reference unit, ibias / 9, long L for matching") for k in range(1, 10)]
    devices += [
        pfet("MRC", "vbp", "vbc", "xr", "vdd", 9 * CASC_W, CASC_L,
             "reference cascode at unit density, so xr tracks x"),
        nfet("MSI", "ibias", "pdb", "vbp", "vss", 1.0, 0.15,
             "opens the ibias path in power-down"),
        pfet("MPU", "vbp", "pdb", "vdd", "vdd", 1.0, 0.15,
             "pulls the unit gates to vdd in power-down"),
    ]
    devices += [pfet(f"MI{k}", "x", "vbp", "vdd", "vdd", UNIT_W, UNIT_L,
                     "I1 unit, own instance for matching") for k in range(1, 31)]
    devices += [
        pfet("MJ", "y", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, "I2 unit"),
        pfet("MJC", "ramp", "vbc", "y", "vdd", CASC_W, CASC_L, "I2 cascode at unit density"),
        pfet("MB1", "nb", "vbp", "vdd", "vdd", UNIT_W, UNIT_L, "vbc leg current, one unit"),
        nfet("MB2", "nb", "nb", "vss", "vss", 1.0, 4.0, "vbc leg mirror, long L"),
        nfet("MB3", "vbc", "nb", "vss", "vss", 1.0, 4.0, "vbc leg sink"),
        pfet("MB4", "vbc", "vbc", "vdd", "vdd", VBC_W, VBC_L,
             "vbc diode, Vsg above a cascode's by Vdsat + margin"),
        nfet("MB5", "nb", "pd", "vss", "vss", 0.5, 0.15, "vbc leg off in power-down"),
        pfet("MB6", "vbc", "pdb", "vdd", "vdd", 0.5, 0.15, "cascodes off in power-down"),
    ]
    devices += [pfet(f"MC{k}", "icmp", "vbp", "vdd", "vdd", UNIT_W, UNIT_L,
                     "comparator bias, four units") for k in range(1, 5)]
    devices += [
        pfet("MPI", "pdb", "pd", "vdd", "vdd", 1.0, 0.15, "pd inverter"),
        nfet("MNI", "pdb", "pd", "vss", "vss", 0.5, 0.15, "pd inverter"),
    ]
    return devices


def steer():
    return [
        nfet("M1", "x", "vctrl", "vss", "vss", M1_W, M1_L,
             "long channel for the square law, full diversion near 0.95 V"),
        pfet("MS", "ramp", "vbc", "x", "vdd", 30 * CASC_W, CASC_L,
             "I1 cascode, steers I1 - I(M1) to the ramp"),
    ]


def tcap():
    plates = [Mim(f"C{k}", "ramp", "vss", MIM_SIDE, MIM_SIDE, "timing plate, 0.5 pF") for k in range(1, 5)]
    return plates + [nfet("MRS", "ramp", "rst", "vss", "vss", 2.0, 0.15,
                          "reset, under 1 kOhm so 2 pF clears in 20 ns")]


def comp():
    return [
        nfet("MN1", "ibias", "ibias", "vss", "vss", 1.0, 2.0, "takes icmp from the mirror"),
        nfet("MN2", "vbt", "ibias", "vss", "vss", 2.0, 2.0, "bias leg, twice icmp"),
        pfet("MBT", "vbt", "vbt", "vdd", "vdd", 4.0, 1.0, "tail bias diode, low Vdsat"),
        pfet("MT", "tail", "vbt", "vdd", "vdd", 12.0, 1.0, "wide tail, three times the leg"),
        pfet_lvt("MP1", "o1", "inp", "tail", "tail", 8.0, 1.0, "lvt pair for headroom at 0.5 V"),
        pfet_lvt("MP2", "o1b", "inm", "tail", "tail", 8.0, 1.0, "lvt pair for headroom at 0.5 V"),
        nfet("MN3", "o1b", "o1b", "vss", "vss", 2.0, 1.0, "mirror load diode"),
        nfet("MN4", "o1", "o1b", "vss", "vss", 2.0, 1.0, "mirror load"),
        nfet("MN5", "out", "o1", "vss", "vss", 4.0, 1.0, "second stage, density of MN4 at 1.3 x"),
        pfet("MP6", "out", "vbt", "vdd", "vdd", 8.0, 1.0, "second stage load, tail current"),
        pfet("MPD", "vbt", "pdb", "vdd", "vdd", 0.5, 0.15, "tail off in power-down"),
        nfet("MND", "ibias", "pd", "vss", "vss", 0.5, 0.15, "bias off in power-down"),
        nfet("MNO", "out", "pd", "vss", "vss", 0.5, 0.15, "holds out low in power-down"),
    ]


def drv():
    return [
        pfet("MP1", "mid", "in", "vdd", "vdd", 1.0, 0.15, "first inverter, light load on comp"),
        nfet("MN1", "mid", "in", "vss", "vss", 0.5, 0.15, "first inverter"),
        pfet("MP2", "out", "mid", "vdd", "vdd", 2.0, 0.15, "drives a cell input and 20 fF"),
        nfet("MN2", "out", "mid", "vss", "vss", 1.0, 0.15, "second inverter"),
    ]


BLOCKS = {}


def block(name, ports, devices, notes=()):
    BLOCKS[name] = (ports, devices, notes)


# ============================================================================
# Schematic and symbol writers
# ============================================================================

HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


def schematic(name, ports, devices, notes):
    lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    lines.append(f"T {{{name} (written by cells/schematics.py)}} 0 -200 0 0 0.5 0.5 {{}}\n")
    for k, note in enumerate(notes):
        lines.append(f"T {{{note}}} 0 {-140 + 30 * k} 0 0 0.3 0.3 {{}}\n")
    for k, (port, direction) in enumerate(ports):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        lines.append(f"C {{devices/{kind}.sym}} -300 {40 * k} 0 0 {{name=p{k + 1} lab={port}}}\n")
    label = 0
    per_row = 8
    for k, device in enumerate(devices):
        x, y = 400 * (k % per_row), 240 * (k // per_row) + 100
        lines.append(f"C {{{device.symbol()}}} {x} {y} 0 0 {{{device.attributes()}}}\n")
        for pin, (dx, dy) in device.pins().items():
            label += 1
            flip = "2 0" if dx >= 0 else "0 0"
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={device.nets[pin]}}}\n")
        lines.append(f"T {{{device.why}}} {x - 60} {y + 45} 0 0 0.18 0.18 {{}}\n")
    return "".join(lines)


def symbol(name, ports):
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = [HEADER, "G {}\n",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
             "V {}\n", "S {}\n", "E {}\n",
             f"L 4 -80 -20 80 -20 {{}}\nL 4 -80 {height - 20} 80 {height - 20} {{}}\n",
             f"L 4 -80 -20 -80 {height - 20} {{}}\nL 4 80 -20 80 {height - 20} {{}}\n",
             f"T {{@symname}} -60 {height - 15} 0 0 0.3 0.3 {{}}\nT {{@name}} -60 -40 0 0 0.3 0.3 {{}}\n"]
    for port, direction in ports:
        side = left if direction == "in" else right
        k = side.index((port, direction))
        x = -100 if direction == "in" else 100
        y = 20 * k
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}\n")
        edge = -80 if x < 0 else 80
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
        lines.append(f"T {{{port}}} {edge + (5 if x < 0 else -5)} {y - 5} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}\n")
    return "".join(lines)


IO = "inout"
block("weimod_mirror", [("vdd", IO), ("vss", IO), ("ibias", IO), ("pd", "in"), ("pdb", "out"),
                        ("vbp", IO), ("vbc", IO), ("x", IO), ("ramp", IO), ("icmp", IO)], mirror())
block("weimod_steer", [("vdd", IO), ("vss", IO), ("vctrl", "in"), ("vbc", IO), ("x", IO), ("ramp", IO)], steer())
block("weimod_tcap", [("vss", IO), ("rst", "in"), ("ramp", IO)], tcap())
block("weimod_comp", [("vdd", IO), ("vss", IO), ("inp", "in"), ("inm", "in"), ("ibias", IO),
                      ("pd", "in"), ("pdb", "in"), ("out", "out")], comp())
block("weimod_drv", [("vdd", IO), ("vss", IO), ("in", "in"), ("out", "out")], drv())


def main():
    for name, (ports, devices, notes) in BLOCKS.items():
        (HERE / f"{name}.sch").write_text(schematic(name, ports, devices, notes))
        (HERE / f"{name}.sym").write_text(symbol(name, ports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
