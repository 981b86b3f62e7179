Generated file: tools/crossings_report.tcl writes it from the runs of `make crossings`. Do not edit it by hand.

# Corner crossings

The sign-off corners move process, supply, temperature and passives together. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the crossings below, so `make crossings` runs each block's short benches once at each of them, outside CI, and judges every row against its limit in the configuration. Mismatch rows take fewer samples here than in CI: 2 for offset, 2 for dac_inl. Left out: the whole-converter benches (track, power), which are too long, and logic_cosim, whose rows hold at tt alone. Each row's netlist is the one that signoff names in its values: schematic where every cell is a schematic, configured where a drawn cell runs as its extracted layout.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | Command |
|---|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 | -40 | high | high | `signoff sim signoff/rodvoiceadc.toml BENCH --corner ss_cold --at vdd=1.98` |
| ff_cold_1v62 | ff | 1.62 | -40 | low | low | `signoff sim signoff/rodvoiceadc.toml BENCH --corner ff_hot --at temp=-40 --at vdd=1.62` |
| ff_cold_1v98 | ff | 1.98 | -40 | low | low | `signoff sim signoff/rodvoiceadc.toml BENCH --corner ff_hot --at temp=-40` |
| ff_hot_1v62 | ff | 1.62 | 85 | low | low | `signoff sim signoff/rodvoiceadc.toml BENCH --corner ff_hot --at vdd=1.62` |
| ss_cold_rc_low | ss | 1.62 | -40 | low | low | `signoff sim crossings/passives.toml BENCH --corner ss_cold_rc_low` |
| ff_hot_rc_high | ff | 1.98 | 85 | high | high | `signoff sim crossings/passives.toml BENCH --corner ff_hot_rc_high` |

## Results

Each cell holds the worst value of the row at that crossing.

| Row | Bench | Netlist | Limit | ss_cold_1v98 | ff_cold_1v62 | ff_cold_1v98 | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| offset | offset | schematic | at most 1.5 mV | 0.05053 | 0.0535 | 0.05269 | 0.4716 | 0.05216 | 0.04866 |
| dac_inl | dac_inl | configured | at most 0.02 LSB | 0.003334 | 0.003417 | 0.003417 | 0.003417 | 0.003417 | 0.003334 |
| dac_sign | dac_sign | schematic | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| input_switch_ron | input_switch | schematic | at most 10000 ohm | 262.8 | 294.9 | 164.6 | 272.4 | 826.8 | 184.9 |
| integrator_settling | settling | schematic | at most 200 ns | 134 | 100.1 | 102.4 | 131.4 | 116.9 | 167.3 |
| integrator_pm | stability | schematic | at least 60 deg | 87.11 | 85.98 | 86.86 | 86.16 | 81.35 | 87.18 |
| cm_loop_pm | stability | schematic | at least 45 deg | 106.8 | 109.9 | 97.72 | 104.5 | 127.4 | 99.41 |
| cm_startup_from_vdd | cm_startup | schematic | at most 10 cycles | 8 | 7 | 5 | 8 | 5 | 7 |
| cm_startup_from_vss | cm_startup | schematic | at most 10 cycles | 8 | 7 | 5 | 8 | 5 | 7 |
| ci_residual | ci_reset | schematic | at most 0.1 LSB | 0.006996 | 0.01593 | 0.01434 | 0.001766 | 0.01249 | 0.01129 |
| clock_gap | clkgen | schematic | at least 2 ns | 3.722 | 4.962 | 2.981 | 5.392 | 6.301 | 3.758 |
| clock_gap_fast | clkgen | schematic | at least 2 ns | 3.722 | 4.962 | 2.981 | 4.962 | 6.301 | 2.98 |
| latch_lag | clkgen | schematic | at least 0.5 ns | 1.105 | 1.398 | 0.838 | 1.518 | 1.877 | 1.043 |
| capture_delay | clkgen | schematic | at least 20 ns | 43.97 | 28.18 | 28.75 | 27.23 | 28.46 | 46.88 |
| update_spacing | clkgen | schematic | at least 20 ns | 43.76 | 27.86 | 28.54 | 26.93 | 28.03 | 46.73 |
| update_margin | clkgen | schematic | at least 100 ns | 161.3 | 192.7 | 192 | 194.3 | 191.8 | 155.4 |
| comparator_decision | comparator | schematic | at most 3 ns | 0.4671 | 0.4783 | 0.3139 | 0.4453 | 0.822 | 0.3368 |
| comparator_resolves_10uv | comparator | schematic | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## Misses

Every row met its limit at every crossing.

## Runs without a figure

Every run gave a figure for each of its rows.

## Figures without a row

The benches print these beside their rows. They are not judged here.

| Bench | Figure | ss_cold_1v98 | ff_cold_1v62 | ff_cold_1v98 | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| offset | step_mv | 48.64 to 48.67 | 49.2 to 49.24 | 49.21 to 49.25 | 49.2 to 49.23 | 49.21 to 49.24 | 48.63 to 48.67 |
| dac_inl | bit0_err_pct | -0.1147 to -0.05836 | -0.1164 to -0.05896 | -0.1164 to -0.05896 | -0.1164 to -0.05896 | -0.1164 to -0.05896 | -0.1147 to -0.05836 |
| dac_inl | bit1_err_pct | 0.02513 to 0.02942 | 0.02555 to 0.02994 | 0.02555 to 0.02994 | 0.02555 to 0.02994 | 0.02555 to 0.02994 | 0.02513 to 0.02942 |
| dac_inl | bit2_err_pct | -0.03639 to -0.0105 | -0.03691 to -0.01063 | -0.03691 to -0.01063 | -0.03691 to -0.01063 | -0.03691 to -0.01063 | -0.03639 to -0.0105 |
| dac_inl | bit3_err_pct | -0.01464 to -0.005311 | -0.01483 to -0.005403 | -0.01483 to -0.005403 | -0.01483 to -0.005403 | -0.01483 to -0.005403 | -0.01464 to -0.005311 |
| dac_inl | bit4_err_pct | 0.008774 to 0.01693 | 0.008892 to 0.01713 | 0.008892 to 0.01713 | 0.008892 to 0.01713 | 0.008892 to 0.01713 | 0.008774 to 0.01693 |
| dac_inl | extra_err_pct | -0.04109 to -0.03329 | -0.04183 to -0.03379 | -0.04183 to -0.03379 | -0.04183 to -0.03379 | -0.04183 to -0.03379 | -0.04109 to -0.03329 |
| dac_inl | unit_vs_nominal_pct | 3.828 to 3.839 | 5.063 to 5.074 | 5.063 to 5.074 | 5.063 to 5.074 | 5.063 to 5.074 | 3.828 to 3.839 |
| dac_inl | unit_nominal_ff | 117.1 | 88.6 | 88.6 | 88.6 | 88.6 | 117.1 |
| dac_sign | q_extra_dout1_fc | -182.5 | -139.8 | -139.9 | -139.8 | -139.9 | -182.5 |
| dac_sign | q_pol0_mag1_fc | -182.2 | -139.7 | -139.7 | -139.7 | -139.7 | -182.3 |
| dac_sign | q_sn_extra_dout1_fc | 182.5 | 139.8 | 139.9 | 139.7 | 139.8 | 182.5 |
| dac_sign | q_sn_pol0_mag1_fc | 182.4 | 139.6 | 139.7 | 139.6 | 139.6 | 182.3 |
| input_switch | input_switch_ron_worst_vin | 1.2 | 0.95 | 1.3 | 1.05 | 0.85 | 1.4 |
| input_switch | input_switch_ron_vrefn_ohm | 46.72 | 44.72 | 41.24 | 60.5 | 51.86 | 54.27 |
| input_switch | input_switch_ron_vrefp_ohm | 181.3 | 138.2 | 140.7 | 173 | 173.3 | 175.2 |
| settling | step_mv | 48.59 | 49.16 | 49.17 | 48.25 | 49.17 | 48.62 |
| stability | dm_ugf_mhz | 13.23 | 15.92 | 16.95 | 12.34 | 15.32 | 10.45 |
| stability | cm_ugf_mhz | 9.647 | 10.87 | 10.47 | 8.64 | 164.7 | 7.885 |
| cm_startup | cm_final_vdd_mv | 1030 | 836.5 | 1027 | 830.6 | 843.6 | 1021 |
| cm_startup | cm_first_vdd_mv | 896.2 | 894.6 | 1013 | 930.6 | 828.9 | 1067 |
| cm_startup | cm_final_vss_mv | 1030 | 836.5 | 1027 | 830.7 | 843.6 | 1021 |
| cm_startup | cm_first_vss_mv | 896.2 | 894.6 | 1013 | 930.7 | 828.9 | 1066 |
| ci_reset | ci_windup_lsb | 49.3 | 53.77 | 43.74 | 42.24 | 68.16 | 66.2 |
| ci_reset | cirst_width_ns | 36.87 | 23.4 | 24.17 | 22.66 | 22.88 | 39.5 |
| clkgen | gap_phi2_phi1_ns | 3.722 to 4.764 | 4.962 | 2.981 | 4.962 to 5.392 | 6.301 to 6.871 | 2.98 to 3.758 |
| clkgen | gap_phi1_phi2_ns | 3.752 to 4.792 | 5 | 3.007 | 5 to 5.423 | 6.343 to 6.907 | 3.007 to 3.784 |
| clkgen | early_ns | 4.348 to 5.49 | 6.183 | 3.569 | 6.183 to 6.523 | 7.681 to 8.135 | 3.569 to 4.441 |
| clkgen | cirst_width_ns | 35.36 to 36.87 | 23.4 | 24.18 | 22.66 to 23.4 | 20.51 to 22.9 | 39.51 to 40.47 |
| clkgen | decision_lead_ns | 6.729 to 8.667 | 9.49 | 5.589 | 9.49 to 10.21 | 11.31 to 12.56 | 5.587 to 7.007 |
| clkgen | early_rise_skew_ns | -0.03 to -0.025 | -0.03 | -0.021 | -0.03 | -0.036 to -0.032 | -0.025 to -0.021 |
| comparator | decision_rise_ns | 0.4671 | 0.4783 | 0.3139 | 0.4453 | 0.822 | 0.3368 |
| comparator | decision_fall_ns | 0.4242 | 0.4331 | 0.2839 | 0.3946 | 0.7513 | 0.3009 |

## Run time

The 60 runs took 42 minutes of wall time, 7 at a time, with one ngspice thread each.
