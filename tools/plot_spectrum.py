#!/usr/bin/python3
"""Spectrum of the model's predictor code, for the record of lowest SNDR among those given."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

FULL_SCALE = 32


def measured_spectrum(codes, rate, signal_bin, band):
    """spectrum.figures of a record, with the power spectrum that it measures."""
    sndr_db, worst_dbc = spectrum.figures(codes, rate, signal_bin, band)
    return spectrum.power_spectrum(codes), sndr_db, worst_dbc


def dbfs(power, count):
    """Power of each bin against the peak bin of a full-scale tone under the periodic Hann window."""
    peak = (FULL_SCALE * count / 4) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / peak)


def run_label(record):
    """'ss_cold sample 3' for .../ss_cold_sample_3/record_narrow.txt, else the folder's name."""
    folder = os.path.basename(os.path.dirname(os.path.abspath(record)))
    match = re.fullmatch(r"(.+)_sample_(\d+)", folder)
    return f"{match.group(1)} sample {match.group(2)}" if match else folder


def lowest_sndr(records, cycles, rate, signal_bin, band):
    """The record of lowest SNDR, as (path, codes, power, sndr_db, worst_dbc)."""
    worst = None
    for path in records:
        codes = spectrum.read_record(path, cycles)
        power, sndr_db, worst_dbc = measured_spectrum(codes, rate, signal_bin, band)
        if worst is None or sndr_db < worst[3]:
            worst = (path, codes, power, sndr_db, worst_dbc)
    return worst


def plot(out, label, power, count, rate, signal_bin, band, sndr_db, worst_dbc, mode):
    resolution = rate / count
    frequency = np.arange(len(power)) * resolution
    level = dbfs(power, count)

    figure, axes = plt.subplots(figsize=(7, 3.8), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    for edge in band:
        axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)

    # harmonics at the top of their three bins
    for order in spectrum.HARMONICS:
        center = order * signal_bin
        if center + 1 >= len(power):
            continue
        top = level[center - 1:center + 2].max()
        axes.plot(center * resolution, top, marker="v", markersize=4, color="tab:red")
        axes.annotate(f"H{order}", (center * resolution, top), textcoords="offset points",
                      xytext=(0, 6 + 8 * (order % 2)), ha="center", fontsize="x-small", color="tab:red")

    axes.set_xlim(resolution, rate / 2)
    axes.set_ylim(-150, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin (Hann)")
    axes.set_title(f"Model output spectrum, {mode}, {label}", fontsize="medium")
    axes.text(0.02, 0.04, f"SNDR {sndr_db:.1f} dB, worst harmonic {worst_dbc:.1f} dBc, "
              f"band {band[0]:g} to {band[1]:g} Hz, {count} cycles",
              transform=axes.transAxes, fontsize="small")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="model records, lines 'cycle code dout ovl', in run folders")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--cycles", type=int, required=True, help="length each record must have")
    parser.add_argument("--rate", type=float, required=True, help="clock rate, Hz")
    parser.add_argument("--bin", type=int, required=True, help="coherent bin of the input tone")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"), help="band, Hz")
    parser.add_argument("--mode", default="narrowband at 1 MHz", help="mode named in the title")
    args = parser.parse_args(argv)

    band = tuple(args.band)
    try:
        path, codes, power, sndr_db, worst_dbc = lowest_sndr(args.records, args.cycles, args.rate, args.bin, band)
    except SpectrumError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    label = run_label(path)
    plot(args.out, label, power, len(codes), args.rate, args.bin, band, sndr_db, worst_dbc, args.mode)
    print(f"{label}: sndr_db = {sndr_db:.2f}, worst_harmonic_dbc = {worst_dbc:.2f} ({path})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
