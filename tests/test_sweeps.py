"""Tests of the sweep report and of the spectrum plot's record choice and scale."""

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sweeps"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import plot_spectrum  # noqa: E402
import spectrum  # noqa: E402
import sweep_report  # noqa: E402

HEADER = "mode,level_dbfs,sndr_db,worst_harmonic_dbc,note\n"
CYCLES = 65536
RATE = 1e6
SIGNAL_BIN = 67
BAND = (300.0, 3400.0)

# narrowband: peak 85 dB at -3, under 70 dB at -20, 70 dB reached at -17.5,
# clipped at 0; wideband: peak at -10, under 70 dB from -15
ROWS = [
    "narrow,-20,67.6,-78.0,",
    "narrow,-15,72.4,-80.0,",
    "narrow,-10,80.0,-90.0,",
    "narrow,-3,85.0,-95.0,",
    "narrow,0,42.0,-42.0,",
    "wide,-20,60.0,-70.0,",
    "wide,-15,65.0,-75.0,",
    "wide,-10,82.0,-90.0,",
    "wide,-3,79.0,-91.0,",
    "wide,0,40.0,-41.0,",
]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class ReadSweep(Folder):
    def test_rows_in_either_order(self):
        for rows in (ROWS, list(reversed(ROWS))):
            sweep = sweep_report.read_sweep(self.write("sweep.csv", HEADER + "\n".join(rows) + "\n"))
            self.assertEqual([entry.level for entry in sweep["narrow"]], [-20, -15, -10, -3, 0])
            self.assertEqual(sweep["wide"][2].sndr, 82.0)
            self.assertEqual(sweep["narrow"][0].worst, -78.0)

    def test_miss_is_kept_with_its_note(self):
        sweep = sweep_report.read_sweep(self.write("sweep.csv", HEADER + "narrow,0,,,model: crashed\nwide,0,40,-41,\n"))
        self.assertFalse(sweep["narrow"][0].measured)
        self.assertEqual(sweep["narrow"][0].note, "model: crashed")

    def test_missing_file_fails(self):
        with self.assertRaises(sweep_report.SweepError):
            sweep_report.read_sweep(os.path.join(self.folder.name, "none.csv"))

    def test_garbled_files_fail(self):
        cases = {
            "empty": "",
            "header": "mode,level,sndr\n" + ROWS[0] + "\n",
            "number": HEADER + "narrow,-3,eighty,-90,\nwide,-3,80,-90,\n",
            "nan": HEADER + "narrow,-3,nan,-90,\nwide,-3,80,-90,\n",
            "short": HEADER + "narrow,-3,80,-90\nwide,-3,80,-90,\n",
            "half": HEADER + "narrow,-3,80,,\nwide,-3,80,-90,\n",
            "silent miss": HEADER + "narrow,-3,,,\nwide,-3,80,-90,\n",
            "twice": HEADER + "narrow,-3,80,-90,\nnarrow,-3,81,-90,\nwide,-3,80,-90,\n",
            "mode": HEADER + "narrow,-3,80,-90,\nmiddle,-3,80,-90,\n",
            "one mode": HEADER + "narrow,-3,80,-90,\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(sweep_report.SweepError):
                sweep_report.read_sweep(self.write("sweep.csv", text))


class Summary(Folder):
    def summary(self, rows, mode):
        sweep = sweep_report.read_sweep(self.write("sweep.csv", HEADER + "\n".join(rows) + "\n"))
        return sweep_report.summary(sweep[mode])

    def test_known_answer(self):
        peak, below, crossing, above = self.summary(ROWS, "narrow")
        self.assertEqual((peak.level, peak.sndr), (-3, 85.0))
        self.assertEqual(below.level, -20)
        self.assertAlmostEqual(crossing, -17.5, places=6)
        self.assertEqual([entry.level for entry in above], [0])

    def test_peak_in_either_place(self):
        # the wideband peak is at -10, under the -3 level, with the rows in both orders
        for rows in (ROWS, list(reversed(ROWS))):
            peak, below, crossing, above = self.summary(rows, "wide")
            self.assertEqual(peak.level, -10)
            self.assertEqual(below.level, -15)
            self.assertAlmostEqual(crossing, -15 + 5 * (70 - 65) / (82 - 65), places=6)
            self.assertEqual([entry.level for entry in above], [0])

    def test_miss_under_the_peak_stops_the_walk(self):
        rows = ["narrow,-20,67.6,-78,", "narrow,-15,,,model: crashed", "narrow,-10,80,-90,", "wide,0,40,-41,"]
        peak, below, crossing, above = self.summary(rows, "narrow")
        self.assertEqual(below.level, -15)
        self.assertIsNone(crossing)

    def test_every_level_meets_the_target(self):
        rows = ["narrow,-10,75,-90,", "narrow,-3,85,-95,", "wide,0,40,-41,"]
        peak, below, crossing, above = self.summary(rows, "narrow")
        self.assertIsNone(below)
        self.assertIsNone(crossing)
        self.assertEqual(above, [])

    def test_nothing_measured(self):
        rows = ["narrow,-3,,,model: crashed", "wide,0,40,-41,"]
        self.assertEqual(self.summary(rows, "narrow"), (None, None, None, []))


class Report(Folder):
    def test_misses_and_missing_corner_are_written(self):
        good = self.write("tt/sweep.csv", HEADER + "\n".join(ROWS + ["wide,-1,,,spectrum: no signal power"]) + "\n")
        out = os.path.join(self.folder.name, "sweeps.md")
        status = sweep_report.main([f"tt={good}", f"ss_cold={self.folder.name}/none.csv", "--out", out,
                                    "--command", "signoff sim", "--date", "2026-12-23", "--status", "1"])
        self.assertEqual(status, 1)
        with open(out) as handle:
            text = handle.read()
        self.assertTrue(text.startswith("Generated file: sweeps/sweep_report.py"))
        self.assertIn("| -1 | not run | not run | not measured | not measured |", text)
        self.assertIn("Wideband, -1 dBFS: spectrum: no signal power", text)
        self.assertIn("| Narrowband | 85.00 | -3 | -17.5 | -20 | 0 |", text)
        self.assertIn("The ss_cold run wrote no sweep.csv", text)
        self.assertIn("That run failed (exit status 1)", text)

    def test_garbled_csv_writes_nothing(self):
        bad = self.write("tt/sweep.csv", "garbage\n")
        out = os.path.join(self.folder.name, "sweeps.md")
        status = sweep_report.main([f"tt={bad}", "--out", out, "--command", "c", "--date", "d"])
        self.assertEqual(status, 1)
        self.assertFalse(os.path.exists(out))


def tone(amplitude, bin_index=SIGNAL_BIN):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(CYCLES) / CYCLES)


def write_record(path, codes):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        for cycle, code in enumerate(codes):
            handle.write(f"{cycle} {float(code)!r} 0 0\n")
    return path


class SpectrumPlot(Folder):
    def test_tone_level_in_dbfs(self):
        for level in (0.0, -20.0):
            codes = tone(32 * 10 ** (level / 20)) + tone(1e-3, 101)
            power, _, _ = plot_spectrum.measured_spectrum(codes, RATE, SIGNAL_BIN, BAND)
            self.assertAlmostEqual(plot_spectrum.dbfs(power, CYCLES)[SIGNAL_BIN], level, places=2)

    def test_same_figures_as_spectrum(self):
        rng = np.random.default_rng(3)
        codes = tone(22.6) + 0.01 * tone(22.6, 3 * SIGNAL_BIN) + rng.normal(0, 0.05, CYCLES)
        _, sndr_db, worst_dbc = plot_spectrum.measured_spectrum(codes, RATE, SIGNAL_BIN, BAND)
        self.assertEqual((sndr_db, worst_dbc), spectrum.figures(codes, RATE, SIGNAL_BIN, BAND))
        self.assertAlmostEqual(worst_dbc, -40.0, places=1)

    def test_lowest_sndr_in_either_order(self):
        rng = np.random.default_rng(5)
        quiet = write_record(os.path.join(self.folder.name, "ss_cold_sample_1", "record_narrow.txt"),
                             tone(22.6) + rng.normal(0, 0.01, CYCLES))
        noisy = write_record(os.path.join(self.folder.name, "ss_cold_sample_2", "record_narrow.txt"),
                             tone(22.6) + rng.normal(0, 0.1, CYCLES))
        for records in ([quiet, noisy], [noisy, quiet]):
            picked = plot_spectrum.lowest_sndr(records, CYCLES, RATE, SIGNAL_BIN, BAND)
            self.assertEqual(picked[0], noisy)
        self.assertEqual(plot_spectrum.run_label(noisy), "ss_cold sample 2")

    def test_missing_and_truncated_records_fail(self):
        good = write_record(os.path.join(self.folder.name, "tt_sample_1", "record_narrow.txt"), tone(22.6))
        short = write_record(os.path.join(self.folder.name, "tt_sample_2", "record_narrow.txt"), tone(22.6)[:-1])
        for records in ([good, os.path.join(self.folder.name, "none.txt")], [good, short]):
            with self.subTest(records[1]), self.assertRaises(spectrum.SpectrumError):
                plot_spectrum.lowest_sndr(records, CYCLES, RATE, SIGNAL_BIN, BAND)
        status = plot_spectrum.main([short, "--out", os.path.join(self.folder.name, "x.png"), "--cycles", str(CYCLES),
                                     "--rate", str(RATE), "--bin", str(SIGNAL_BIN), "--band", "300", "3400"])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
