#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_summary.py  Summary of model sweeps at several corners
# -----------------------------------------------------------------------------

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "model_run.py"

SPEC = importlib.util.spec_from_file_location("model_run", BENCH)
RUN = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RUN)


def summary_lines(paths):
    lines = [f"{'corner':<10} {'monotonic':<10} {'span (mV)':>10} {'0.15 V (ns)':>12} {'1.1 V (us)':>11}"]
    for path in paths:
        corner = Path(path).parent.name
        found = RUN.summary([tuple(row) for row in RUN.read_numbers(path, 2)])
        monotonic = "yes" if found["drops"] == 0 else f"{found['drops']} drops"
        lines.append(f"{corner:<10} {monotonic:<10} {found['span_mv']:>10.1f} "
                     f"{found['t015_ns']:>12.1f} {found['t110_us']:>11.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Summarise model sweeps, one per corner folder")
    parser.add_argument("sweeps", nargs="+", metavar="SWEEP")
    options = parser.parse_args()
    try:
        print("\n".join(summary_lines(options.sweeps)))
    except RUN.RunError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
