"""Known-answer tests of model/spectrum.py on synthetic code records."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spectrum  # noqa: E402

CYCLES = 65536
RATE = 1e6
SIGNAL_BIN = 67
BAND = (300.0, 3400.0)
AMPLITUDE = 32 * 10 ** (-3 / 20)
RESOLUTION = RATE / CYCLES


def tone(bin_index, amplitude, phase=0.0):
    n = np.arange(CYCLES)
    return amplitude * np.sin(2 * np.pi * bin_index * n / CYCLES + phase)


def flat_noise(power_per_bin):
    """White noise of known power: equal power on every bin from 1 to N/2 - 1.

    The phases go as pi k^2 / 4, so the products of neighbouring bins that the
    Hann window brings together cancel over every four bins, and the power
    summed over a band is exact rather than a random draw.
    """
    spectrum_half = np.zeros(CYCLES // 2 + 1, dtype=complex)
    bins = np.arange(1, CYCLES // 2)
    # a real tone of amplitude a has power a^2 / 2 and rfft magnitude a N / 2
    amplitude = np.sqrt(2 * power_per_bin)
    spectrum_half[bins] = amplitude * CYCLES / 2 * np.exp(1j * np.pi * bins.astype(float) ** 2 / 4)
    return np.fft.irfft(spectrum_half, CYCLES)


def write_record(path, codes):
    with open(path, "w") as handle:
        for cycle, code in enumerate(codes):
            handle.write(f"{cycle} {float(code)!r} 0 0\n")


class Figures(unittest.TestCase):
    def test_sndr_of_sine_in_flat_noise(self):
        power_per_bin = 1e-6
        codes = tone(SIGNAL_BIN, AMPLITUDE) + flat_noise(power_per_bin)
        sndr_db, _ = spectrum.figures(codes, RATE, SIGNAL_BIN, BAND)

        # every bin from 300 to 3400 Hz counts, except the signal's own three
        first = int(np.ceil(BAND[0] / RESOLUTION))
        last = int(np.floor(BAND[1] / RESOLUTION))
        counted = last - first + 1 - 3
        expected = 10 * np.log10((AMPLITUDE ** 2 / 2) / (power_per_bin * counted))
        self.assertAlmostEqual(sndr_db, expected, delta=0.2)

    def test_third_harmonic_level(self):
        codes = tone(SIGNAL_BIN, AMPLITUDE) + tone(3 * SIGNAL_BIN, AMPLITUDE * 10 ** (-80 / 20), 0.7)
        codes += flat_noise(1e-9)
        _, worst_dbc = spectrum.figures(codes, RATE, SIGNAL_BIN, BAND)
        self.assertAlmostEqual(worst_dbc, -80.0, delta=0.5)

    def test_worst_of_second_above_third(self):
        codes = tone(SIGNAL_BIN, AMPLITUDE)
        codes += tone(2 * SIGNAL_BIN, AMPLITUDE * 10 ** (-75 / 20))
        codes += tone(3 * SIGNAL_BIN, AMPLITUDE * 10 ** (-85 / 20))
        _, worst_dbc = spectrum.figures(codes, RATE, SIGNAL_BIN, BAND)
        self.assertAlmostEqual(worst_dbc, -75.0, delta=0.5)

    def test_worst_of_third_above_second(self):
        codes = tone(SIGNAL_BIN, AMPLITUDE)
        codes += tone(2 * SIGNAL_BIN, AMPLITUDE * 10 ** (-88 / 20))
        codes += tone(3 * SIGNAL_BIN, AMPLITUDE * 10 ** (-78 / 20))
        _, worst_dbc = spectrum.figures(codes, RATE, SIGNAL_BIN, BAND)
        self.assertAlmostEqual(worst_dbc, -78.0, delta=0.5)

    def test_harmonic_out_of_band_is_left_out(self):
        # H4 of bin 67 is 4089 Hz, above the band, and must not be the worst
        codes = tone(SIGNAL_BIN, AMPLITUDE)
        codes += tone(4 * SIGNAL_BIN, AMPLITUDE * 10 ** (-60 / 20))
        codes += tone(3 * SIGNAL_BIN, AMPLITUDE * 10 ** (-90 / 20))
        _, worst_dbc = spectrum.figures(codes, RATE, SIGNAL_BIN, BAND)
        self.assertAlmostEqual(worst_dbc, -90.0, delta=0.5)

    def test_band_edges(self):
        # a spur just inside each edge counts, one just outside does not
        clean = tone(SIGNAL_BIN, AMPLITUDE) + flat_noise(1e-10)
        spur = AMPLITUDE * 10 ** (-60 / 20)
        inside_low, outside_low = int(np.ceil(BAND[0] / RESOLUTION)) + 2, int(np.floor(BAND[0] / RESOLUTION)) - 2
        inside_high, outside_high = int(np.floor(BAND[1] / RESOLUTION)) - 2, int(np.ceil(BAND[1] / RESOLUTION)) + 2
        for spur_bin in (inside_low, inside_high):
            sndr_db, _ = spectrum.figures(clean + tone(spur_bin, spur), RATE, SIGNAL_BIN, BAND)
            self.assertAlmostEqual(sndr_db, 60.0, delta=0.2, msg=f"spur at bin {spur_bin}")
        for spur_bin in (outside_low, outside_high):
            sndr_db, _ = spectrum.figures(clean + tone(spur_bin, spur), RATE, SIGNAL_BIN, BAND)
            self.assertGreater(sndr_db, 80.0, msg=f"spur at bin {spur_bin}")

    def test_wideband_harmonics(self):
        # 2 MHz, bin 33: H2 to H6 lie in 50 to 7000 Hz and H7 (7049 Hz) does not
        codes = tone(33, AMPLITUDE) + tone(6 * 33, AMPLITUDE * 10 ** (-70 / 20))
        codes += tone(7 * 33, AMPLITUDE * 10 ** (-50 / 20))
        _, worst_dbc = spectrum.figures(codes, 2e6, 33, (50.0, 7000.0))
        self.assertAlmostEqual(worst_dbc, -70.0, delta=0.5)

    def test_second_tone_level(self):
        # a ripple tone on bin 67 against a signal on bin 131
        codes = tone(131, AMPLITUDE) + tone(SIGNAL_BIN, AMPLITUDE * 10 ** (-62 / 20), 1.1)
        codes += flat_noise(1e-9)
        self.assertAlmostEqual(spectrum.tone_dbc(codes, 131, SIGNAL_BIN), -62.0, delta=0.5)

    def test_second_tone_on_the_signal_is_refused(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "not clear of the signal"):
            spectrum.tone_dbc(tone(SIGNAL_BIN, AMPLITUDE), SIGNAL_BIN, SIGNAL_BIN + 1)


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "record.txt")

    def tearDown(self):
        self.folder.cleanup()

    def assert_rejected(self, text, cycles=CYCLES, message=""):
        with open(self.path, "w") as handle:
            handle.write(text)
        with self.assertRaisesRegex(spectrum.SpectrumError, message):
            spectrum.read_record(self.path, cycles)

    def good_lines(self, count):
        return "".join(f"{cycle} {cycle % 3 - 1} 1 0\n" for cycle in range(count))

    def test_good_record(self):
        with open(self.path, "w") as handle:
            handle.write(self.good_lines(16))
        codes = spectrum.read_record(self.path, 16)
        self.assertEqual(len(codes), 16)

    def test_empty(self):
        self.assert_rejected("", message="empty")

    def test_truncated(self):
        self.assert_rejected(self.good_lines(CYCLES - 1), message="65535 cycles where the record must have 65536")

    def test_too_long(self):
        self.assert_rejected(self.good_lines(20), cycles=16, message="20 cycles where the record must have 16")

    def test_cut_line(self):
        self.assert_rejected(self.good_lines(15) + "15 1\n", cycles=16, message="expected 'cycle code dout ovl'")

    def test_non_numeric(self):
        self.assert_rejected(self.good_lines(8) + "8 x 1 0\n", cycles=9, message="not a number")

    def test_missing_cycle(self):
        lines = self.good_lines(17).splitlines(keepends=True)
        del lines[5]
        self.assert_rejected("".join(lines), cycles=16, message="cycle 6 where 5 was expected")

    def test_code_out_of_range(self):
        self.assert_rejected(self.good_lines(8) + "8 40 1 0\n", cycles=9, message="outside the predictor's range")

    def test_missing_file(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "cannot read"):
            spectrum.read_record(os.path.join(self.folder.name, "none.txt"), CYCLES)

    def test_command_fails_on_truncated_record(self):
        write_record(self.path, tone(SIGNAL_BIN, AMPLITUDE)[:1000])
        result = subprocess.run(
            [sys.executable, os.path.join(ROOT, "model", "spectrum.py"), self.path, "--cycles", str(CYCLES),
             "--rate", str(RATE), "--bin", str(SIGNAL_BIN), "--band", "300", "3400"],
            capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("1000 cycles where the record must have 65536", result.stderr)

    def test_command_prints_figures(self):
        write_record(self.path, np.round(tone(SIGNAL_BIN, AMPLITUDE)))
        result = subprocess.run(
            [sys.executable, os.path.join(ROOT, "model", "spectrum.py"), self.path, "--cycles", str(CYCLES),
             "--rate", str(RATE), "--bin", str(SIGNAL_BIN), "--band", "300", "3400", "--suffix", "wide"],
            capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["sndr_wide_db", "worst_harmonic_wide_dbc"])


if __name__ == "__main__":
    unittest.main()
