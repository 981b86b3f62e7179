Generated file: sweeps/sweep_report.py writes it from the sweep.csv of each corner that `make sweeps` runs. Do not edit it by hand.

# SNDR against input level (model)

These figures come from the real-number model under Verilator, with its parameters taken from block simulations of the corner (the extracted unit array with the schematics of the other blocks), without mismatch. At each level a coherent tone of 65,536 cycles is run with the model's noise on and its seed fixed at 0. The narrowband tone is 1022 Hz (bin 67) at 1 MHz and is measured from 300 to 3400 Hz, and the wideband tone is 1007 Hz (bin 33) at 2 MHz, measured from 50 to 7000 Hz. SNDR and the worst harmonic (H2 to H9 in the band) come from the same spectrum measurement as the model bench. The noise is an estimate from .noise runs of the blocks.

Full scale is a 32 LSB peak, one LSB beyond the predictor's clamp at 31, so a 0 dBFS tone is clipped at its peaks, where the integrator winds up. The 70 dB crossing is interpolated linearly in dB between the two levels around it.

Run on 2026-12-23 with `make sweeps`, which ran `signoff sim sweeps/sweeps.toml sweep --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps` (41 s of wall time).

## tt

| Level (dBFS) | Narrowband SNDR (dB) | Narrowband worst harmonic (dBc) | Wideband SNDR (dB) | Wideband worst harmonic (dBc) |
|---|---|---|---|---|
| 0 | 42.12 | -42.13 | 39.73 | -42.12 |
| -1 | 86.33 | -105.03 | 84.75 | -103.09 |
| -3 | 84.75 | -95.81 | 83.74 | -97.45 |
| -5 | 83.04 | -98.76 | 81.31 | -95.81 |
| -10 | 77.90 | -92.69 | 77.07 | -94.56 |
| -15 | 72.29 | -82.01 | 71.53 | -82.44 |
| -20 | 67.60 | -78.74 | 66.04 | -75.13 |
| -25 | 61.48 | -65.04 | 60.48 | -68.18 |
| -30 | 57.03 | -69.34 | 54.07 | -57.98 |
| -35 | 49.35 | -52.58 | 49.14 | -57.70 |
| -40 | 49.07 | -64.10 | 47.59 | -64.22 |
| -45 | 42.46 | -58.54 | 41.97 | -60.07 |
| -50 | 38.54 | -54.81 | 37.77 | -52.34 |
| -55 | 32.37 | -43.97 | 31.77 | -47.90 |
| -60 | 27.16 | -37.33 | 26.29 | -41.71 |
| -65 | 20.06 | -32.20 | 19.59 | -33.40 |
| -70 | 14.05 | -33.16 | 12.16 | -27.49 |

| Mode | Peak SNDR (dB) | Peak level (dBFS) | 70 dB crossing (dBFS) | First level under 70 dB, going down from the peak (dBFS) | Levels under 70 dB above the peak (dBFS) |
|---|---|---|---|---|---|
| Narrowband | 86.33 | -1 | -17.4 | -20 | 0 |
| Wideband | 84.75 | -1 | -16.4 | -20 | 0 |

## ss_cold

| Level (dBFS) | Narrowband SNDR (dB) | Narrowband worst harmonic (dBc) | Wideband SNDR (dB) | Wideband worst harmonic (dBc) |
|---|---|---|---|---|
| 0 | 42.13 | -42.13 | 39.74 | -42.13 |
| -1 | 84.18 | -97.93 | 82.22 | -99.05 |
| -3 | 82.50 | -97.88 | 79.97 | -97.19 |
| -5 | 80.39 | -95.34 | 78.32 | -96.28 |
| -10 | 75.31 | -91.01 | 73.24 | -90.00 |
| -15 | 69.97 | -81.39 | 67.41 | -82.00 |
| -20 | 65.18 | -78.00 | 62.69 | -74.12 |
| -25 | 58.88 | -63.89 | 57.84 | -67.97 |
| -30 | 54.72 | -69.39 | 51.55 | -57.78 |
| -35 | 47.41 | -52.41 | 47.12 | -59.01 |
| -40 | 45.99 | -61.21 | 43.69 | -61.86 |
| -45 | 40.40 | -54.99 | 38.37 | -55.76 |
| -50 | 35.28 | -51.88 | 33.36 | -51.97 |
| -55 | 30.29 | -44.64 | 28.10 | -46.70 |
| -60 | 24.58 | -39.84 | 22.34 | -38.87 |
| -65 | 18.39 | -31.41 | 16.63 | -34.48 |
| -70 | 11.87 | -25.41 | 10.64 | -25.79 |

| Mode | Peak SNDR (dB) | Peak level (dBFS) | 70 dB crossing (dBFS) | First level under 70 dB, going down from the peak (dBFS) | Levels under 70 dB above the peak (dBFS) |
|---|---|---|---|---|---|
| Narrowband | 84.18 | -1 | -15.0 | -15 | 0 |
| Wideband | 82.22 | -1 | -12.8 | -15 | 0 |

## ff_hot

| Level (dBFS) | Narrowband SNDR (dB) | Narrowband worst harmonic (dBc) | Wideband SNDR (dB) | Wideband worst harmonic (dBc) |
|---|---|---|---|---|
| 0 | 42.12 | -42.12 | 39.74 | -42.14 |
| -1 | 86.33 | -97.94 | 85.86 | -103.71 |
| -3 | 84.73 | -98.36 | 84.04 | -100.24 |
| -5 | 83.09 | -94.44 | 82.17 | -100.01 |
| -10 | 78.16 | -93.17 | 76.78 | -92.33 |
| -15 | 72.14 | -82.04 | 71.95 | -85.43 |
| -20 | 67.25 | -76.76 | 66.74 | -75.96 |
| -25 | 60.77 | -64.44 | 60.97 | -67.93 |
| -30 | 56.70 | -68.56 | 54.24 | -58.04 |
| -35 | 48.99 | -52.58 | 49.15 | -56.16 |
| -40 | 49.11 | -63.20 | 47.93 | -64.10 |
| -45 | 43.29 | -58.09 | 42.24 | -59.81 |
| -50 | 37.82 | -53.55 | 37.40 | -53.73 |
| -55 | 32.29 | -43.31 | 31.75 | -49.37 |
| -60 | 26.88 | -43.62 | 25.77 | -42.13 |
| -65 | 19.53 | -33.37 | 19.75 | -36.82 |
| -70 | 14.02 | -29.69 | 12.84 | -30.58 |

| Mode | Peak SNDR (dB) | Peak level (dBFS) | 70 dB crossing (dBFS) | First level under 70 dB, going down from the peak (dBFS) | Levels under 70 dB above the peak (dBFS) |
|---|---|---|---|---|---|
| Narrowband | 86.33 | -1 | -17.2 | -20 | 0 |
| Wideband | 85.86 | -1 | -16.9 | -20 | 0 |
