#!/usr/bin/python3
"""SNDR and worst in-band harmonic of a predictor code record."""

import argparse
import math
import sys

import numpy as np

# A coherent tone under the periodic Hann window fills its own bin and one on
# each side, so a tone's power is the sum over those three bins.
TONE_HALF_WIDTH = 1
HARMONICS = range(2, 10)


class SpectrumError(Exception):
    pass


def read_record(path, cycles):
    """Codes of a record of lines 'cycle code dout ovl', cycles numbered from 0."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise SpectrumError(f"{path}: empty record")

    codes = np.empty(len(lines))
    for index, fields in enumerate(lines):
        where = f"{path}:{index + 1}"
        if len(fields) != 4:
            raise SpectrumError(f"{where}: expected 'cycle code dout ovl', got {len(fields)} fields")
        try:
            cycle = int(fields[0])
            code = float(fields[1])
        except ValueError:
            raise SpectrumError(f"{where}: not a number: {' '.join(fields[:2])}")
        if cycle != index:
            raise SpectrumError(f"{where}: cycle {cycle} where {index} was expected")
        if not math.isfinite(code) or abs(code) > 32:
            raise SpectrumError(f"{where}: code {fields[1]} is outside the predictor's range")
        codes[index] = code

    if len(codes) != cycles:
        raise SpectrumError(f"{path}: {len(codes)} cycles where the record must have {cycles}")
    return codes


def power_spectrum(codes):
    """Power of each bin under the periodic Hann window."""
    # The window's own mean is taken out, so no DC leaks into the band's first bins.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(codes)) / len(codes))
    centred = codes - np.sum(window * codes) / np.sum(window)
    return np.abs(np.fft.rfft(centred * window)) ** 2


def tone_power(power, center):
    return power[center - TONE_HALF_WIDTH:center + TONE_HALF_WIDTH + 1].sum()


def tone_dbc(codes, signal_bin, other_bin):
    """Level of a second coherent tone against the signal, dBc."""
    power = power_spectrum(codes)
    if abs(other_bin - signal_bin) <= 2 * TONE_HALF_WIDTH or not 0 < other_bin < len(power) - TONE_HALF_WIDTH:
        raise SpectrumError(f"tone bin {other_bin} is not clear of the signal and of DC")
    signal = tone_power(power, signal_bin)
    if signal <= 0:
        raise SpectrumError("no signal power at the signal bin")
    return float(10 * np.log10(tone_power(power, other_bin) / signal))


def figures(codes, rate, signal_bin, band):
    """SNDR in dB and the worst in-band harmonic in dBc of a coherent tone."""
    count = len(codes)
    low, high = band
    if not 0 < low < high <= rate / 2:
        raise SpectrumError(f"band {low} to {high} Hz does not fit below {rate / 2} Hz")
    resolution = rate / count
    if not low <= signal_bin * resolution <= high:
        raise SpectrumError(f"signal bin {signal_bin} ({signal_bin * resolution:.1f} Hz) is outside the band")

    power = power_spectrum(codes)

    bins = np.arange(len(power))
    in_band = (bins * resolution >= low) & (bins * resolution <= high)
    signal = tone_power(power, signal_bin)
    if signal <= 0:
        raise SpectrumError("no signal power at the signal bin")

    harmonics = []
    for order in HARMONICS:
        center = order * signal_bin
        if center + TONE_HALF_WIDTH < len(power) and in_band[center]:
            harmonics.append(tone_power(power, center))
    if not harmonics:
        raise SpectrumError("no harmonic from H2 to H9 falls inside the band")

    rest = in_band.copy()
    rest[signal_bin - TONE_HALF_WIDTH:signal_bin + TONE_HALF_WIDTH + 1] = False
    noise_and_distortion = power[rest].sum()
    if noise_and_distortion <= 0:
        raise SpectrumError("no noise or distortion in the band")

    sndr_db = 10 * np.log10(signal / noise_and_distortion)
    worst_dbc = 10 * np.log10(max(harmonics) / signal)
    return float(sndr_db), float(worst_dbc)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model output, lines 'cycle code dout ovl'")
    parser.add_argument("--cycles", type=int, required=True, help="length the record must have")
    parser.add_argument("--rate", type=float, required=True, help="clock rate, Hz")
    parser.add_argument("--bin", type=int, required=True, help="coherent bin of the input tone")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"), help="band, Hz")
    parser.add_argument("--suffix", default="", help="added to the figure names (sndr_SUFFIX_db)")
    parser.add_argument("--tone", type=int, help="also print tone_dbc, a second tone's level on this bin")
    args = parser.parse_args(argv)

    try:
        codes = read_record(args.record, args.cycles)
        sndr_db, worst_dbc = figures(codes, args.rate, args.bin, tuple(args.band))
        tone = tone_dbc(codes, args.bin, args.tone) if args.tone is not None else None
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    infix = f"_{args.suffix}" if args.suffix else ""
    print(f"sndr{infix}_db = {sndr_db:.2f}")
    print(f"worst_harmonic{infix}_dbc = {worst_dbc:.2f}")
    if tone is not None:
        print(f"tone_dbc = {tone:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
