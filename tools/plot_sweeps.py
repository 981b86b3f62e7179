#!/usr/bin/python3
"""SNDR against input level of both modes, from one corner's sweep.csv."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))

from sweep_report import MODES, MODE_NAMES, TARGET_DB, SweepError, read_sweep  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="sweep.csv of one corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--corner", required=True, help="corner named in the title")
    args = parser.parse_args(argv)

    try:
        sweep = read_sweep(args.csv)
    except SweepError as error:
        print(f"plot_sweeps: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    bands = {"narrow": "1 MHz, 300 to 3400 Hz", "wide": "2 MHz, 50 to 7000 Hz"}
    markers = {"narrow": "o", "wide": "s"}
    missed = []
    for mode in MODES:
        measured = [entry for entry in sweep[mode] if entry.measured]
        missed += [entry.level for entry in sweep[mode] if not entry.measured]
        axes.plot([entry.level for entry in measured], [entry.sndr for entry in measured],
                  marker=markers[mode], markersize=3.5, linewidth=1,
                  label=f"{MODE_NAMES[mode]} ({bands[mode]})")

    # misses sit on the bottom axis so that they stay in sight
    if missed:
        axes.plot(missed, [0] * len(missed), linestyle="none", marker="x", color="red", label="not measured")

    axes.axhline(TARGET_DB, color="black", linestyle="--", linewidth=0.8)
    axes.text(-70, TARGET_DB + 1.5, f"{TARGET_DB:g} dB", fontsize="small")
    axes.set_xlim(-72, 2)
    axes.set_ylim(0, 95)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against input level, {args.corner}", fontsize="medium")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
