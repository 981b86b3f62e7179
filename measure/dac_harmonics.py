#!/usr/bin/env python3
"""Worst in-band harmonic and SNDR of the ideal loop with measured DAC bit weights.

Reads the bit errors that benches/dac_inl.sp prints for each mismatch sample, runs
the loop equations of the README for a -3 dBFS sine near 1 kHz at 1 MHz, and prints
the worst harmonic (H2 to H9 in 300 to 3400 Hz) and SNDR for each sample. With
--area-ratio the errors are scaled by 1/sqrt(ratio), which is how the kit's MIM
mismatch scales with the unit's area. Noise, OTA gain and clipping are left out.
"""
import argparse
import glob
import os
import re
import sys

import numpy as np

CYCLES = 65536
RATE = 1e6
SIGNAL_BIN = 67
BAND = (300.0, 3400.0)
AMPLITUDE = 32 * 10 ** (-3 / 20)
FIELDS = ["bit0_err_pct", "bit1_err_pct", "bit2_err_pct", "bit3_err_pct", "bit4_err_pct", "extra_err_pct"]


def read_errors(log):
    values = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in FIELDS:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return [values[name] / 100 for name in FIELDS]


def run_loop(errors):
    weights = np.array([2 ** k * (1 + errors[k]) for k in range(5)])
    extra = 1 + errors[5]
    level = np.array([np.dot([(code >> k) & 1 for k in range(5)], weights) for code in range(32)])

    n = np.arange(CYCLES)
    x = AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * n / CYCLES)
    u, y, p, run, last = 0.0, 1, 0, 0, 0
    codes = np.empty(CYCLES)
    for i in range(CYCLES):
        dac = np.sign(p) * level[abs(p)]
        u = u + x[i] - dac - extra * y
        y = 1 if u >= 0 else -1
        codes[i] = p
        p = max(-31, min(31, p + y))

        # overload rule: ten equal decisions reset Ci
        run = run + 1 if y == last else 1
        last = y
        if run >= 10:
            u, run = 0.0, 0
    return codes


def spectrum_figures(codes):
    window = np.blackman(len(codes))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    freq = np.arange(len(power)) * RATE / len(codes)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    spread = 4

    def tone(bin_index):
        return power[max(bin_index - spread, 0):bin_index + spread + 1].sum()

    signal = tone(SIGNAL_BIN)
    harmonics = []
    for order in range(2, 10):
        bin_index = order * SIGNAL_BIN
        if BAND[0] <= freq[bin_index] <= BAND[1]:
            harmonics.append(tone(bin_index))
    mask = band.copy()
    mask[SIGNAL_BIN - spread:SIGNAL_BIN + spread + 1] = False
    noise = power[mask].sum()
    worst = 10 * np.log10(max(harmonics) / signal)
    sndr = 10 * np.log10(signal / noise)
    return worst, sndr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of dac_inl runs, one sub-folder per sample")
    parser.add_argument("--area-ratio", type=float, default=1.0)
    args = parser.parse_args()

    logs = sorted(glob.glob(os.path.join(args.runs, "*", "run.log")))
    if not logs:
        sys.exit(f"no run.log under {args.runs}")
    scale = 1 / np.sqrt(args.area_ratio)
    for log in logs:
        errors = [error * scale for error in read_errors(log)]
        worst, sndr = spectrum_figures(run_loop(errors))
        sample = os.path.basename(os.path.dirname(log))
        print(f"{sample} worst_harmonic_dbc = {worst:.1f} sndr_db = {sndr:.1f}")


if __name__ == "__main__":
    main()
