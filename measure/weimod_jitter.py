#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# weimod_jitter.py  Off-time jitter estimate from noise spectra
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

VREF    = 0.5
F_LOW   = 1e3
FIGURES = ("cap_pf", "icharge015_ua", "icharge110_ua", "delay015_ns", "delay110_ns")


class JitterError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_spectrum(path, column=1):
    """Frequency and noise density (unit per root hertz) from wrdata.

    wrdata repeats the frequency before each vector, so the densities sit in
    columns 1, 3 and so on.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise JitterError(f"cannot read {path}: {exc.strerror}") from None
    points = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, density = float(fields[0]), float(fields[column])
        except (ValueError, IndexError):
            raise JitterError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if points and frequency <= points[-1][0]:
            raise JitterError(f"{path}:{number}: frequency does not rise")
        if not density >= 0:
            raise JitterError(f"{path}:{number}: density {density} is not a noise density")
        points.append((frequency, density))
    if len(points) < 2:
        raise JitterError(f"{path}: fewer than two points")
    return points


def read_figures(path, names):
    """The last 'name = value' of each name in an ngspice log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as exc:
        raise JitterError(f"cannot read {path}: {exc.strerror}") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise JitterError(f"{path}: no figure {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise JitterError(f"{path}: {name} = {found[-1]} is not a number") from None
    return figures


# ==============================================================================
# Integrals
# ==============================================================================

def integrate(points, weight, low, high=math.inf):
    """Trapezoidal integral of density squared times weight(f), low to high."""
    if points[0][0] > low:
        raise JitterError(f"the spectrum starts above {low:g} Hz")
    if high != math.inf and points[-1][0] < high:
        raise JitterError(f"the spectrum ends below {high:g} Hz")
    total = 0.0
    previous = None
    for frequency, density in points:
        if frequency < low or frequency > high:
            continue
        value = density * density * weight(frequency)
        if previous is not None:
            total += (frequency - previous[0]) * (value + previous[1]) / 2
        previous = (frequency, value)
    return total


def rms(points, low=F_LOW, high=math.inf):
    return math.sqrt(integrate(points, lambda frequency: 1.0, low, high))


def charge_rms(points, window, low=F_LOW):
    """Charge noise collected over a window, from a current noise density.

    A current integrated over T sees its spectrum through
    |H(f)|^2 = T^2 sinc^2(pi f T).
    """
    def weight(frequency):
        x = math.pi * frequency * window
        return window * window * (math.sin(x) / x) ** 2
    return math.sqrt(integrate(points, weight, low))


# ==============================================================================
# Estimate
# ==============================================================================

def jitter(charge015, charge110, comparator, figures):
    """Off-time jitter (s) at 0.15 V and 1.1 V, and its two parts.

    The charge noise is collected over the ramp's time to vref. The
    comparator's input noise counts up to 1/(2 pi t_d), the bandwidth that it
    has while the ramp crosses, and turns into time through the ramp slope.
    """
    capacitance = figures["cap_pf"] * 1e-12
    result = {}
    for tag, spectrum in (("015", charge015), ("110", charge110)):
        current = figures[f"icharge{tag}_ua"] * 1e-6
        delay = figures[f"delay{tag}_ns"] * 1e-9
        if current <= 0 or delay <= 0 or capacitance <= 0:
            raise JitterError(f"charge current, capacitance and delay must be positive at {tag}")
        window = capacitance * VREF / current
        slope = current / capacitance
        from_charge = charge_rms(spectrum, window) / current
        from_comparator = rms(comparator, F_LOW, 1 / (2 * math.pi * delay)) / slope
        result[f"charge{tag}_ps"] = from_charge * 1e12
        result[f"comparator{tag}_ps"] = from_comparator * 1e12
        result[f"jitter{tag}_ps"] = math.hypot(from_charge, from_comparator) * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate off-time jitter from noise spectra.")
    parser.add_argument("folder", help="run folder with the three spectra and run.log")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        figures = read_figures(folder / "run.log", FIGURES)
        result = jitter(read_spectrum(folder / "noise_charge015.txt"),
                        read_spectrum(folder / "noise_charge110.txt"),
                        read_spectrum(folder / "noise_comparator.txt", column=3), figures)
    except JitterError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
