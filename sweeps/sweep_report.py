#!/usr/bin/python3
"""doc/sweeps.md from the sweep.csv of each corner that make sweeps ran."""

import argparse
import csv
import math
import os
import sys

MODES = ("narrow", "wide")
MODE_NAMES = {"narrow": "Narrowband", "wide": "Wideband"}
COLUMNS = ["mode", "level_dbfs", "sndr_db", "worst_harmonic_dbc", "note"]
TARGET_DB = 70.0


class SweepError(Exception):
    pass


class Level:
    def __init__(self, level, sndr, worst, note):
        self.level = level
        self.sndr = sndr
        self.worst = worst
        self.note = note

    @property
    def measured(self):
        return self.sndr is not None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: not a number: '{text}'")
    if not math.isfinite(value):
        raise SweepError(f"{where}: not a finite number: '{text}'")
    return value


def read_sweep(path):
    """Levels of each mode, lowest first. A row with empty figures is a miss and must carry a note."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}")
    if not rows or rows[0] != COLUMNS:
        raise SweepError(f"{path}: the header must be {','.join(COLUMNS)}")

    sweep = {mode: [] for mode in MODES}
    for index, row in enumerate(rows[1:], start=2):
        where = f"{path}:{index}"
        if len(row) != len(COLUMNS):
            raise SweepError(f"{where}: expected {len(COLUMNS)} fields, got {len(row)}")
        mode, level, sndr, worst, note = row
        if mode not in sweep:
            raise SweepError(f"{where}: unknown mode '{mode}'")
        level = number(level, where)
        if any(entry.level == level for entry in sweep[mode]):
            raise SweepError(f"{where}: {mode} at {level:g} dBFS appears twice")
        if sndr == "" and worst == "":
            if not note:
                raise SweepError(f"{where}: a row without figures must say why")
            sweep[mode].append(Level(level, None, None, note))
        elif sndr == "" or worst == "":
            raise SweepError(f"{where}: one figure of the two is missing")
        else:
            sweep[mode].append(Level(level, number(sndr, where), number(worst, where), note))

    for mode, levels in sweep.items():
        if not levels:
            raise SweepError(f"{path}: no {mode} levels")
        levels.sort(key=lambda entry: entry.level)
    return sweep


def summary(levels, target=TARGET_DB):
    """Peak SNDR and where SNDR falls below the target under the peak.

    Returns (peak, below, crossing, above): the measured level of highest SNDR,
    the highest level under the peak that is below the target or not measured,
    the level where SNDR reaches the target between that one and the next
    (linear in dB, None when there is no such pair), and every level over the
    peak that is below the target or not measured.
    """
    measured = [entry for entry in levels if entry.measured]
    if not measured:
        return None, None, None, []
    peak = max(measured, key=lambda entry: entry.sndr)

    under = [entry for entry in levels if entry.level < peak.level]
    below = None
    for entry in reversed(under):
        if not entry.measured or entry.sndr < target:
            below = entry
            break

    crossing = None
    if below is not None and below.measured and peak.sndr >= target:
        upper = min((entry for entry in levels if entry.level > below.level), key=lambda entry: entry.level)
        fraction = (target - below.sndr) / (upper.sndr - below.sndr)
        crossing = below.level + fraction * (upper.level - below.level)

    above = [entry for entry in levels if entry.level > peak.level and (not entry.measured or entry.sndr < target)]
    return peak, below, crossing, above


def level_text(level):
    return f"{level:g}"


def figure_text(value):
    return "not measured" if value is None else f"{value:.2f}"


def corner_section(corner, sweep):
    lines = [f"## {corner}", ""]
    header = ["Level (dBFS)"]
    for mode in MODES:
        header += [f"{MODE_NAMES[mode]} SNDR (dB)", f"{MODE_NAMES[mode]} worst harmonic (dBc)"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))

    by_level = {}
    for mode in MODES:
        for entry in sweep[mode]:
            by_level.setdefault(entry.level, {})[mode] = entry
    for level in sorted(by_level, reverse=True):
        cells = [level_text(level)]
        for mode in MODES:
            entry = by_level[level].get(mode)
            if entry is None:
                cells += ["not run", "not run"]
            else:
                cells += [figure_text(entry.sndr), figure_text(entry.worst)]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    lines.append("| Mode | Peak SNDR (dB) | Peak level (dBFS) | 70 dB crossing (dBFS) "
                 "| First level under 70 dB, going down from the peak (dBFS) | Levels under 70 dB above the peak (dBFS) |")
    lines.append("|---|---|---|---|---|---|")
    for mode in MODES:
        peak, below, crossing, above = summary(sweep[mode])
        if peak is None:
            lines.append(f"| {MODE_NAMES[mode]} | not measured | | | | |")
            continue
        below_text = "none" if below is None else level_text(below.level) + ("" if below.measured else ", not measured")
        crossing_text = "" if crossing is None else f"{crossing:.1f}"
        above_text = ", ".join(level_text(entry.level) + ("" if entry.measured else " (not measured)") for entry in above) or "none"
        lines.append(f"| {MODE_NAMES[mode]} | {peak.sndr:.2f} | {level_text(peak.level)} | {crossing_text} | {below_text} | {above_text} |")
    lines.append("")

    misses = [(mode, entry) for mode in MODES for entry in sweep[mode] if not entry.measured]
    if misses:
        lines.append("Levels that were not measured:")
        lines.append("")
        for mode, entry in misses:
            lines.append(f"- {MODE_NAMES[mode]}, {level_text(entry.level)} dBFS: {entry.note}")
        lines.append("")
    return lines


def report(runs, command, date, seconds, status, generator):
    lines = [
        f"Generated file: {generator} writes it from the sweep.csv of each corner that `make sweeps` runs. "
        "Do not edit it by hand.",
        "",
        "# SNDR against input level (model)",
        "",
        "These figures come from the real-number model under Verilator, with its parameters taken from block "
        "simulations of the corner (the extracted unit array with the schematics of the other blocks), "
        "without mismatch. At each level a coherent tone of 65,536 cycles is run "
        "with the model's noise on and its seed fixed at 0. The narrowband tone is 1022 Hz (bin 67) at 1 MHz "
        "and is measured from 300 to 3400 Hz, and the wideband tone is 1007 Hz (bin 33) at 2 MHz, measured "
        "from 50 to 7000 Hz. SNDR and the worst harmonic (H2 to H9 in the band) come from the same spectrum "
        "measurement as the model bench. The noise is an estimate from .noise runs of the blocks.",
        "",
        "Full scale is a 32 LSB peak, one LSB beyond the predictor's clamp at 31, so a 0 dBFS tone is clipped "
        "at its peaks, where the integrator winds up. The 70 dB crossing is interpolated linearly in dB "
        "between the two levels around it.",
        "",
        f"Run on {date} with `make sweeps`, which ran `{command}`"
        + (f" ({seconds} s of wall time)." if seconds is not None else "."),
        "",
    ]
    if status:
        lines += [f"That run failed (exit status {status}). Every level that it did not measure is listed under its corner.", ""]

    missing = []
    for corner, path in runs:
        if not os.path.exists(path):
            missing.append(corner)
            lines += [f"## {corner}", "", f"The {corner} run wrote no sweep.csv ({path}), so it has no figures.", ""]
            continue
        lines += corner_section(corner, read_sweep(path))
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=CSV", help="a corner's name and its sweep.csv")
    parser.add_argument("--out", required=True, help="markdown to write")
    parser.add_argument("--command", required=True, help="the signoff command that ran the sweeps")
    parser.add_argument("--date", required=True, help="date of the run")
    parser.add_argument("--seconds", type=int, help="wall time of the run")
    parser.add_argument("--status", type=int, default=0, help="exit status of the run")
    args = parser.parse_args(argv)

    runs = []
    for run in args.runs:
        corner, separator, path = run.partition("=")
        if not separator or not corner or not path:
            print(f"sweep_report: expected CORNER=CSV, got '{run}'", file=sys.stderr)
            return 2
        runs.append((corner, path))

    try:
        text, missing = report(runs, args.command, args.date, args.seconds, args.status,
                               "sweeps/sweep_report.py")
    except SweepError as error:
        print(f"sweep_report: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    if missing:
        print(f"sweep_report: no sweep.csv for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
