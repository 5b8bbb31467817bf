#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_plots.py    Datasheet curves from the datasheet runs
# -----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")
LOW     = 400e-9
HIGH    = 2.5e-6
SIZE    = (5.0, 3.4)
PROCESS = {"tt": "tt, 1.8 V", "ss_cold": "ss, 1.62 V, RC high", "ff_hot": "ff, 1.98 V, RC low"}


class PlotError(Exception):
    pass


# =============================================================================
# Charge equation
# =============================================================================

def charge_equation(vctrl, scale, delay, threshold, full):
    """T = C Vref / (I2 (31 - 30 u)) + t_d, u = ((V - V_T) / (V_full - V_T))^2."""
    u = numpy.clip((numpy.asarray(vctrl) - threshold) / (full - threshold), 0.0, 1.0) ** 2
    return scale / (31 - 30 * u) + delay


def fit_charge_equation(vctrl, toff):
    """C Vref / I2, t_d, V_T and V_full of a sweep.

    The floor (u = 0) and the plateau (u = 1) fix the first two; V_T and
    V_full are searched on a 1 mV grid for the least error in log(T) on the
    steep part.
    """
    vctrl = numpy.asarray(vctrl, dtype=float)
    toff = numpy.asarray(toff, dtype=float)
    floor, plateau = toff.min(), toff.max()
    if plateau < 2 * floor:
        raise PlotError("the sweep has no steep part")
    scale = 31 * (plateau - floor) / 30
    delay = floor - scale / 31
    steep = (toff > 1.05 * floor) & (toff < 0.95 * plateau)
    if steep.sum() < 3:
        raise PlotError("fewer than three points on the steep part")
    thresholds = numpy.arange(0.2, 1.0, 0.001)
    overdrives = numpy.arange(0.05, 0.8, 0.001)
    grid_t, grid_o = numpy.meshgrid(thresholds, overdrives, indexing="ij")
    u = numpy.clip((vctrl[steep][None, None, :] - grid_t[..., None]) / grid_o[..., None], 0, 1) ** 2
    model = scale / (31 - 30 * u) + delay
    error = ((numpy.log(model) - numpy.log(toff[steep])[None, None, :]) ** 2).sum(axis=2)
    best = numpy.unravel_index(numpy.argmin(error), error.shape)
    threshold = thresholds[best[0]]
    return scale, delay, threshold, threshold + overdrives[best[1]]


# =============================================================================
# Runs
# =============================================================================

def read_columns(path, count):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0].isalpha():
            continue
        try:
            rows.append([float(field) for field in fields[:count]])
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if len(rows[-1]) < count:
            raise PlotError(f"{path}:{number}: fewer than {count} columns")
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return numpy.array(rows)


def read_sweep(path):
    rows = read_columns(path, 2)
    if (rows[:, 1] <= 0).any():
        raise PlotError(f"{path}: a point without a trip")
    return rows[:, 0], rows[:, 1]


def read_spans(path):
    """span_mv for each process corner and temperature of a values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as exc:
        raise PlotError(f"cannot read {path}: {exc.strerror}") from None
    spans = {}
    for row in rows:
        if row.get("row") != "span":
            continue
        match = re.fullmatch(r"(\S+) temp=(-?[\d.]+)", row.get("where", ""))
        if not match:
            raise PlotError(f"{path}: span row at '{row.get('where')}' has no temperature")
        spans.setdefault(match.group(1), []).append((float(match.group(2)), float(row["value"])))
    if not spans:
        raise PlotError(f"{path}: no span rows")
    return {corner: sorted(points) for corner, points in spans.items()}


def read_samples(folder, corner, figure):
    values = []
    for log in sorted(Path(folder).glob(f"{corner}_sample_*/run.log")):
        found = re.findall(rf"^{figure}\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
        if not found:
            raise PlotError(f"{log}: no {figure}")
        values.append(float(found[-1]))
    if len(values) < 2:
        raise PlotError(f"{folder}: fewer than two samples at {corner}")
    return numpy.array(values)


# =============================================================================
# Curves
# =============================================================================

def finish(figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_offtime(runs, note, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        vctrl, toff = read_sweep(runs / "corners/spec/sweep" / corner / "sweep.txt")
        scale, delay, threshold, full = fit_charge_equation(vctrl, toff)
        line, = axes.semilogy(vctrl, toff * 1e6, ".", markersize=3, label=corner)
        dense = numpy.linspace(0, vctrl.max(), 600)
        axes.semilogy(dense, charge_equation(dense, scale, delay, threshold, full) * 1e6,
                      color=line.get_color(), linewidth=0.8,
                      label=f"equation, V_T {threshold:.3f} V, V_full {full:.3f} V")
    for level in (LOW, HIGH):
        axes.axhline(level * 1e6, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("off-time (µs)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    finish(figure, note, path)


def plot_span(runs, note, path):
    spans = read_spans(runs / "temperature/spec/values.csv")
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner, points in spans.items():
        axes.plot([point[0] for point in points], [point[1] for point in points],
                  marker="o", markersize=3, label=PROCESS.get(corner, corner))
    for level in (35, 130):
        axes.axhline(level, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("span 400 ns to 2.5 µs (mV)")
    axes.set_ylim(0, 140)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, note, path)


def plot_wake(runs, note, path):
    rows = read_columns(runs / "corners/spec/wake/tt/wake.txt", 6)
    time = rows[:, 0] * 1e6
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(time, rows[:, 3] + 4.0, linewidth=0.8, label="pd")
    axes.plot(time, rows[:, 1] + 2.0, linewidth=0.8, label="gate")
    axes.plot(time, rows[:, 5], linewidth=0.8, label="trip")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("V, offset by 2 V each")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, note, path)


def plot_spread(runs, note, path):
    values = read_samples(runs / "spread/spec/offtime", "tt", "t015_ns")
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.hist(values, bins=10)
    axes.set_xlabel("off-time at VCTRL 0.15 V (ns)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} samples, mean {values.mean():.1f} ns, "
                   f"sigma {values.std(ddof=1):.2f} ns", fontsize=8)
    finish(figure, note, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("runs", help="folder of make datasheet-runs")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    try:
        commit = (runs / "commit").read_text().strip()
    except OSError:
        print(f"error: {runs / 'commit'} is missing; run make datasheet-runs", file=sys.stderr)
        return 1
    view = "drawn core cells extracted"
    plots = (
        (plot_offtime, "datasheet_offtime.png", "signoff sim sweep, tt ss_cold ff_hot"),
        (plot_span, "datasheet_span.png", "signoff sim sweep, three corners, --at temp"),
        (plot_wake, "datasheet_wake.png", "signoff sim wake, tt, VCTRL 0.15 V"),
        (plot_spread, "datasheet_spread.png", "signoff sim offtime, tt, 30 samples"),
    )
    try:
        for plot, name, run in plots:
            plot(runs, f"make datasheet-runs at {commit}: {run}, {view}", out / name)
    except PlotError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
