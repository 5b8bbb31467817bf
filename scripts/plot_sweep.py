#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_sweep.py    Off-time against VCTRL plot from a sweep run
# -----------------------------------------------------------------------------

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LOW  = 400e-9
HIGH = 2.5e-6


def read_points(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].isalpha():
                continue
            try:
                vctrl, toff = float(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                sys.exit(f"{path}:{number}: cannot parse '{line.strip()}'")
            if toff <= 0:
                sys.exit(f"{path}:{number}: no trip at VCTRL {vctrl} V")
            points.append((vctrl, toff))
    if len(points) < 2:
        sys.exit(f"{path}: fewer than two points")
    return points


def main():
    parser = argparse.ArgumentParser(description="Plot off-time against VCTRL.")
    parser.add_argument("sweep")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run that made the data")
    args = parser.parse_args()

    points = read_points(args.sweep)
    vctrl = [point[0] for point in points]
    toff = [point[1] * 1e6 for point in points]

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogy(vctrl, toff, marker=".", markersize=3, linewidth=1)
    for level in (LOW, HIGH):
        axes.axhline(level * 1e6, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("off-time (µs)")
    axes.set_xlim(0, max(vctrl))
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, args.run, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
