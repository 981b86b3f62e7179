# Design notes

Each entry is a design failure met while building rodvoiceadc, with its cause and the fix. Figures name the run that showed them and say whether they come from the schematic or the model.

## Icarus ran ahead of ngspice in the whole-converter run

The first track run at tt (schematic, `signoff sim signoff/rodvoiceadc.toml track --corner tt`) printed "time reversal in Icarus Shim VPI" 155 times, so the run was void. The predictor was compiled with a 1 ps time precision, and the d_cosim shim lets VVP advance to the last time point that ngspice offered. When ngspice then rejected that time step and went back by 1 to 34 ps, VVP was already past it. The predictor now has a 1 ns precision. VVP advances in whole nanoseconds and stays up to one nanosecond behind ngspice, so a rejected step no longer reaches back past it. The logic's own timing is unchanged, since the RTL has no delays and the bridges set the edges.

## The track figure read VIN at the pin

The same run gave track_error_lsb = 8.28 at cycle 225 while PRED followed the input closely on the plot. The record took VIN after the 1 kOhm source resistor, where the sampling switches kick the pin by up to 7 LSB for a few nanoseconds, and the figure sampled one of those spikes. The bench now records the source voltage ahead of the resistor, which is the input the converter is meant to follow.

## The whole-converter run was too slow for CI

A 20-cycle piece of the track bench took 198 s of wall time at reltol 1e-4, and that run had two threads. On one thread it took 90 s at reltol 1e-3 and 78 s at reltol 1e-3 with the KLU solver, and the full 337-cycle record then took 29 CPU minutes at tt, about 5 s a cycle once the loop is active. The loop corrects offsets of a few millivolts, so we expect the looser tolerance to cost little in tracking. A whole record at 1e-4 was not run to compare. The ramp was cut from 200 cycles (x = -10 to +10) to 100 cycles (x = -5 to +5), which still crosses zero, and the record is now 245 cycles.

## Settling was judged on a lumped load

The first settling bench drove the integrator's switches from ideal pulse sources and lumped the array into one capacitor, and gave settle_ns = 63.8 at tt (schematic). It now runs on the front end with the real array, input and DAC switches, the clock generator and the comparator as load, with a one-LSB step made by MAG0, and gives 76.8 ns at tt, 58.7 ns at ss_cold and 72.5 ns at ff_hot (schematic, `signoff sim ... settling`). The real loads and the clock generator's edges together add about 13 ns at tt. Their shares were not separated.

## Bench figures that never reached the control section

The first offset and power runs at tt (`signoff sim ... offset` and `... power`) printed no figure. Their `.meas` lines stood in the netlist, and their results are printed after the run but are not vectors that the `.control` section can use, so every `let` on them failed. The measurements now run as `meas` commands inside `.control` after `run`, with their times passed in from the deck's parameters by `.csparam`. The repeated runs gave offset_mv = 0.098 worst of 8 samples and power_mw = 0.248 at tt (schematic).

## The INL bench ignored the supply

The first `signoff run` voided the dac_inl row, because the deck held the summing nodes at a fixed 0.9 V and never used the corner's supply. After auto-zero the summing nodes sit at the OTA's output common mode, which the bias block sets to 0.52 VDD, so the bench now holds them there. The INL did not move at tt (0.0056 LSB worst of 8 samples, schematic).

## The 4 um unit left too little harmonic margin

The array's INL design target is 0.004 LSB, because the sign-magnitude DAC is odd, so its bit errors land on the third harmonic inside the band. With 4 x 4 um units the schematic array gave 0.0056 LSB at tt sample 5 (0.0058 at ff_hot). We took the bit errors that dac_inl printed for the 8 tt samples (`signoff sim signoff/rodvoiceadc.toml dac_inl --corner tt --samples 8`) and ran the loop equations of the README on them for 65,536 cycles with a -3 dBFS sine on bin 67 (1022 Hz) at 1 MHz (`python3 measure/dac_harmonics.py build/signoff/rodvoiceadc.sim.dac_inl/spec/dac_inl`). These estimates come from the ideal loop with the schematic array's weights, without noise, OTA gain or clipping.

| tt sample | INL, 4 um (LSB) | worst harmonic, 4 um (dBc) | SNDR, 4 um (dB) | INL, 7 um (LSB) | worst harmonic, 7 um (dBc) | SNDR, 7 um (dB) |
|---|---|---|---|---|---|---|
| 1 | 0.0028 | -84.4 | 83.0 | 0.0016 | -88.6 | 86.0 |
| 2 | 0.0021 | -87.0 | 84.4 | 0.0012 | -92.4 | 86.5 |
| 3 | 0.0029 | -83.2 | 82.2 | 0.0017 | -88.9 | 85.6 |
| 4 | 0.0010 | -100.0 | 88.0 | 0.0006 | -98.4 | 87.8 |
| 5 | 0.0056 | -76.0 | 75.8 | 0.0033 | -80.3 | 79.9 |
| 6 | 0.0040 | -83.9 | 82.7 | 0.0023 | -89.7 | 85.8 |
| 7 | 0.0025 | -87.9 | 85.1 | 0.0015 | -92.0 | 86.8 |
| 8 | 0.0016 | -89.9 | 86.0 | 0.0009 | -93.2 | 87.2 |

Sample 5 was 3 dB from the -73 dBc row before the drawn array adds any routing error. The kit's MIM mismatch scales as one over the square root of the unit's area, and the same seed draws the same normal deviates, so every error scales with the side. Scaled with `--area-ratio`, sample 5 gave -77.9 dBc at 5 um, -79.3 dBc at 6 um, -80.0 dBc at 6.5 um and -80.5 dBc at 7 um. At 6 um its INL would be 0.0039 LSB at ff_hot, which leaves nothing for the layout, so we chose 7 um (about 102 fF). The 7 um column above is measured on the resized schematic array with the same command.

Ci, Cs and the DAC follow the unit, so the OTA's load grew about three times. With the OTA unchanged, settling went from 76.8 ns to 204.8 ns at tt (schematic, `signoff sim signoff/rodvoiceadc.toml settling --corner tt`), over the 200 ns row. Doubling the tail, folding and sink currents alone gave 132.9 ns, and doubling the input pair as well (W = 40 um) gave 116.7 ns. The OTA now runs its tail at 80 uA in wideband. With the drawn array extracted in, settling reads 149.0 ns at ss_cold and 131.1 ns at ff_hot, and the wideband power 0.388 mW at ss_cold and 0.523 mW at ff_hot against 0.7 mW (extracted array, other blocks schematic, `signoff sim signoff/rodvoiceadc.toml settling` and `... power` at each corner).

## The whole-converter tolerance was never compared

The track bench runs at reltol 1e-3 with KLU while the other benches run at 1e-4, and no comparison had been made. We ran the first 81 cycles of the track bench at tt at both tolerances, once and outside CI (schematic with the 7 um unit, before the array was drawn; a copy of benches/track.sp with `.tran` cut to 81 cycles and the reltol changed, run by `signoff sim` from a scratch configuration). PRED, read 400 ns into each cycle, was the same in all 61 cycles from the release of reset to cycle 80 (acquisition from 0 to -31, then dither between -27 and -29 about x = -27.7), so the largest difference is 0 LSB and the whole-converter runs stay at 1e-3. The run at 1e-4 took 17.5 minutes against 8 minutes at 1e-3.

The loose run printed "XSPICE time is behind vtime" 6 times and the tight one none. ngspice's d_cosim code model prints it when a time step is accepted at or before the time the co-simulator has already reached. Icarus stops early at each change of its outputs and reports that time, and here every message fell on the LCLK update edge (196.8 ns into the cycle), where ngspice then accepted a point 2.6 to 18 ps earlier. Inputs sampled at that point reach the Verilog up to 18 ps late. The capture edge comes at least 20 ns after the comparator and the update edge at least 20 ns after the capture, so a lag of picoseconds cannot change DOUT or the counter.

## Common-mode start-up needs a long reset

On the new start-up bench (clkgen, the real front end and the comparator, `signoff sim signoff/rodvoiceadc.toml cm_startup`) a reset released a quarter cycle after the start took 10 cycles at tt to bring the output common mode within 1 mV, right at the row. In reset the common mode settles through the VOCM divider with a time constant of about 1 us, so a short reset hands the loop a common mode that is still moving. With RST_N held for 20 cycles, as in the whole-converter benches, start-up takes 5 cycles at tt, 6 at ss_cold and 7 at ff_hot (schematic front end with the drawn array extracted). RST_N must therefore be held for at least 10 us (20 cycles at 2 MHz).

## The phase gap was shortest at fast and cold

The clkgen bench loaded the phases with lumped capacitors, and on it the non-overlap gap at ff and 1.98 V was 1.76 ns at -40 C (`signoff sim signoff/rodvoiceadc.toml clkgen --corner ff_hot --at temp=-40`), under the 2 ns row, while ff_hot at 85 C passed. The gap is a chain of gate delays, and at 1.98 V the gates are fastest when cold. The bench now drives the real front end, comparator and logic gates, where the same case gave 1.62 ns. The eight fast-edge devices of the two delay chains went from L = 0.8 to 1.5 um, and the gap is now 2.98 ns at ff, -40 C, 3.76 ns at ff_hot and 6.30 ns at ss_cold (schematic). No poly resistor or MIM capacitor is in this path, so the passive corners do not move it. The case stays in CI as the row clock_gap_fast.

The same bench showed LATCH rising 0.25 to 0.34 ns before P2E had fallen, at every corner. LATCH was a buffered copy of P2E_N, two stages from it against three for P2E. It now comes from a NOR of X2 and the P2E output net itself, and two inverters with L = 1.8 um on its rising path put it 0.84 ns (ff, -40 C) to 1.88 ns (ss_cold) after P2E. The comparator still decides 5.6 to 12.6 ns before phi1 begins (decision_lead_ns).

## One reset pulse left charge on Ci

After an overload the plates of each Ci meet between about 0.6 and 1.1 V, where at ss_cold only one device of the 1 um NMOS and 2 um PMOS reset gate conducts, close to its threshold. On the ci_reset bench (Ci wound up rail to rail, two overload cycles, then one CIRST pulse) the old gate left 19.6 LSB of a 69 LSB windup at ss_cold. The gates are now 16 um NMOS and 48 um PMOS, eight fingers each, and RLCD's length went from 40 to 16 um, which widens CIRST at ss_cold from 28.4 to 37.6 ns without moving the capture, spacing or margin edges. One pulse leaves 0.0134 LSB at tt, 0.0104 at ss_cold and 0.0126 at ff_hot (schematic, `signoff sim signoff/rodvoiceadc.toml ci_reset`). The residual hardly depends on the pulse width, so it is probably the charge that the wide gates inject as they open, which was not tested.

## The whole-converter run grew longer

In the first clean-clone CI run of the resized and drawn design the track bench took 39 minutes at tt, about 9.5 s a simulated cycle against 5.1 s before, and at ss_cold and ff_hot it had reached cycles 191 and 231 of 245 when the bench's 40-minute time-out ended it. Three crossing runs shared the eight cores for half of that run. In a second clean-clone run without them the record took 30 to 32 minutes at each corner (about 7.5 s a cycle) and met the row, 0.97 LSB worst at ss_cold. A 40-cycle piece at tt took 354 s with everything in, 339 s with the schematic array instead of the extracted one, 340 s with the old Ci reset gates and 303 s with the old clkgen (scratch configurations outside CI, one run each with seven runs sharing the eight cores, so the times are rough). The new clkgen accounts for about 15% and the array and the reset gates for about 4% each, which leaves the rest to the larger unit and OTA, not yet separated. The record ran close to its 40-minute time-out, so its idle stretches were shortened. PRED has acquired x = -27.7 by cycle 51, so the DC hold now ends at cycle 76 and is judged over cycles 58 to 76 (it ran to cycle 100, judged from 75), and the hold before the ramp is 6 cycles instead of 10. The record is 217 cycles instead of 245, and the hold after acquisition is 25 cycles where the plan gave 60. A first try also steepened the step from -27.7 to -5 to 0.76 LSB a cycle; at tt PRED then stepped up ten times in a row (cycles 81 to 90), so the overload rule reset Ci in the middle of the step, and the step went back to 0.69 LSB a cycle, where the longest run in it is 8. The 217-cycle record took 1553 s at tt with seven crossing runs sharing the cores (about 7.2 s a cycle) and gave 0.53 LSB, against 0.43 LSB on the 245-cycle record (`signoff sim signoff/rodvoiceadc.toml track --corner tt`, extracted array). Solver settings did not help: on a 60-cycle piece of the old record at tt (scratch decks outside CI, one run each, four sharing the cores), the default took 553 s, a 50 ns largest step 545 s, Gear integration 698 s and both together 734 s. A 3 us piece of the offset bench at tt, run by hand in ngspice with `rusage all`, showed where the time goes: 3563 equations, 2371 accepted and 817 rejected time points, about 790 a microsecond, with 60% of the time in loading the devices. In the clean-clone `.ci/run` that followed, the 217-cycle record took 22 to 23 minutes at each corner and met the row (0.67 LSB worst, at ss_cold), and the whole run took 32 minutes.

## The routed predictor lost its update edge

The first run of the stock flow (`make flow`) reported a setup slack of -175.6 ns at the slow corner. The constraint places the LCLK update edge 26.93 ns after the capture edge, but the flow's global-route step writes a reference constraint that defines the clock from its period alone, so every later step saw a 50% clock with the update edge at 250 ns. flow/restore_clock.tcl, hooked in after global routing, reads our constraint again. The routed predictor now has 23.8 ns of setup slack and 0.89 ns of hold slack at the slow corner, and 26.0 ns and 0.27 ns at the fast one (`signoff sim signoff/rodvoiceadc.toml flow`).

## The OTA's parameter deck took 90 s under signoff

The model's first OTA deck swept the open-loop OTA in .dc, which took 0.8 s in plain ngspice and about 90 s under signoff. signoff's ngspice settings (ngbehavior=hsa) restart every .dc point with gmin stepping. The deck now takes the gain from .op and .ac at each output level (25 mV steps), and a whole model run, both speeds' parameters included, takes about 14 s on one core.

## Icarus misread $isunknown on the predictor's outputs

In the first cut of the logic testbench, Icarus 13 returned $isunknown({pol, mag}) as 1 with every bit known, so clean outputs counted as unknown. The testbench now tests for x and z with a reduction XOR, which Icarus evaluates correctly.

## The state residual read the input at the wrong instant

The first state residual of the whole-converter run (`signoff sim signoff/rodvoiceadc.toml track --corner tt`, extracted array, a scratch copy of the deck with device bypass) took VIN at the nominal ends of phi1 and phi2. It gave a mean of -0.026 LSB over the step from x = -27.7 to -5 (0.69 LSB a cycle) against -0.001 LSB over the DC hold, and a cubic fit whose curvature implied an H2 of -51 dBc at -3 dBFS. The error scaled with the input's slope, so it was a delay and not a transfer error. Reading VIN 20 ns earlier took the step's mean to -0.003 LSB. The charge on the sampling capacitors lags VIN at the source through the 1 kOhm source, the gates and the half-arrays (about 10 ns of RC with 827 Ohm gates), and the rest of the lag was not traced. measure/track.tcl now fits the lag together with the cubic of VIN (each cycle's sensitivity to the lag comes from a second replay 10 ns later, and the fit is repeated three times) and prints it as residual_input_lag_ns. On the same record that gave a lag of 24.1 ns, a residual of 0.0004 LSB mean and 0.023 LSB rms, and a curvature that implies -69.8 dBc of H2 and -78.5 dBc of H3. The curvature is poorly set by this record, whose input sits at -27.7 LSB or moves between -27.7 and +5 at two slopes, so a lag 1.6 ns shorter gives -77.1 dBc. The H2 figure is therefore a rough bound and no row judges it; the static transfer at five codes is the measure of curvature (offset_codes bench).

## Device bypass in the whole-converter run

Device bypass (`.option bypass=1`) was compared on the whole 221-cycle track record at tt with the extracted array, once each, from the same deck (`signoff sim signoff/rodvoiceadc.toml track --corner tt` and a scratch copy with the option added, sharing the cores with other runs). Without bypass the run took 31.5 CPU minutes and with it 21.9. PRED was equal in 217 of the 221 cycles. The other four (cycles 158 to 163) follow from one decision flipped in the ramp through zero: in the run with bypass the state at the LATCH edge of cycle 157 was 3.8 mV from zero. The track error went from 0.53 to 0.47 LSB, less than the 0.5 LSB that one flipped decision moves the 4-cycle mean, the largest code difference against the model stayed at 2 LSB in cycle 88, and the rms state residual (before its lag was fitted) went from 0.025 to 0.027 LSB. The whole-converter deck now runs with bypass.

## The block benches simulated more than their figures read

The clkgen, ci_reset and cm_startup benches had step caps (0.1 ns, 0.1 ns and 5 ns) and cycles that no figure read, and they took about 69 CPU-minutes of a CI run between them. Each was cut and compared at tt against its old form, one run each, with both forms simulating the same copy of the schematic netlists and the extracted array (`signoff sim` of scratch copies of the decks from a scratch configuration, CPU seconds from /usr/bin/time). A setting was kept only where every figure moved less than its resolution at that corner. We took the resolution of each figure from the precision it is quoted to: 0.01 ns for the phase gaps, the early-phase lead, the skew, the decision lead and the LATCH lag, 0.1 ns for the RC-timed LCLK and CIRST edges (capture, spacing, margin and CIRST width), 0.001 LSB for the Ci residual, 0.1 LSB for the windup, one cycle for the start-up counts and 0.1 mV for the common-mode levels.

The clock generator's edges in the first cycle after RST_N are those of the second. In one run of the old deck the two cycles differed by at most 0.011 ns (CIRST width) and by at most 0.006 ns elsewhere, so the bench now measures cycle 1 and ends at 950 ns. None of its figures needs a small step either, since the edges set the step. KLU saved about a third (68.7 s with Sparse and 45.3 s with KLU, both at the default cap). Device bypass moved the comparator's decision by 0.03 to 0.04 ns in every run with it (its input is near zero in this bench, so the decision starts from microvolts), so bypass is left off.

| clkgen figure (ns) | Old deck, cycle 2, 0.1 ns cap, Sparse | Cycle 1, default cap (19 ns), KLU |
|---|---|---|
| gap_ns | 4.590 | 4.592 |
| gap_phi1_phi2_ns | 4.619 | 4.621 |
| capture_delay_ns | 35.406 | 35.417 |
| update_spacing_ns | 35.124 | 35.135 |
| update_margin_ns | 178.206 | 178.183 |
| early_ns | 5.489 | 5.486 |
| latch_lag_ns | 1.321 | 1.322 |
| cirst_width_ns | 29.605 | 29.646 |
| decision_lead_ns | 8.520 | 8.525 |
| early_rise_skew_ns | -0.033 | -0.034 |
| CPU | 371.2 s | 45.3 s |

The ci_reset bench needs both overload phi2 ahead of the CIRST pulse. After the first the windup is 37.7 LSB and after the second 48.9 LSB (tt, read in the old run), so one phi2 would change what the residual is measured after. Only the 30 ns after the pulse's phi1 went, with the 0.1 ns cap, since the windup and the residual are read on flat plates. Bypass changed the windup from 48.9 to 71.2 LSB and the residual from 0.0134 to 0.0154 LSB, so again KLU alone is used.

| ci_reset figure | Old deck, 0.1 ns cap, Sparse | Default cap, KLU | Default cap, KLU and bypass |
|---|---|---|---|
| ci_residual_lsb | 0.0133597 | 0.0133599 | 0.0154239 |
| ci_windup_lsb | 48.9194 | 48.9210 | 71.2025 |
| cirst_width_ns | 29.603 | 29.568 | 29.609 |
| CPU | 282.9 s | 70.9 s | 47.0 s |

The cm_startup bench must hold RST_N for 10 us, because in reset the common mode settles through the VOCM divider with a time constant of about 1 us, and its counts start at the release. RST_N is therefore still released in phi1 of cycle 20, the first phi1 after 10 us, and the 16 cycles after the release stay, so the final value is read six cycles past the 10-cycle limit. Only the 0.75 cycle after the last sample went. The 5 ns cap was not what cost time, since each transient takes 34,000 to 36,000 time points either way, nearly all at the clock edges. KLU saved about a fifth. With bypass the common mode moved by 0.5 to 0.6 mV, half of the 1 mV band that the count uses, so bypass is left off here too.

| cm_startup figure | Old deck, 5 ns cap, Sparse | Default cap, Sparse | Default cap, KLU | 5 ns cap, KLU and bypass |
|---|---|---|---|---|
| cm_start_vdd_cycles | 5 | 5 | 5 | 5 |
| cm_final_vdd_mv | 931.297 | 931.274 | 931.274 | 930.664 |
| cm_first_vdd_mv | 917.274 | 917.272 | 917.259 | 916.801 |
| cm_start_vss_cycles | 5 | 5 | 5 | 5 |
| cm_final_vss_mv | 931.316 | 931.274 | 931.285 | 930.678 |
| cm_first_vss_mv | 917.237 | 917.234 | 917.204 | 916.616 |
| CPU | 556.6 s | 554.7 s | 454.7 s | 376.5 s |

A first round of these comparisons gave two values of the phase gap 0.016 ns apart and common-mode levels 0.4 mV apart between decks that should have agreed. The input switch netlist had been rebuilt between the runs, which moved P1B's fall by 15 ps. Every comparison above was then repeated on one frozen copy of the netlists.

The three benches then ran at tt, ss_cold and ff_hot (`signoff sim signoff/rodvoiceadc.toml cm_startup --corner ss_cold` and the like, schematic blocks with the extracted array). Start-up took 5, 6 and 7 cycles from either rail, the Ci residual was 0.0134, 0.0104 and 0.0127 LSB, and the phase gap 4.59, 6.32 and 3.77 ns, with 2.99 ns at ff, 1.98 V, -40 C (`--at temp=-40`). One cm_startup run now takes about 7 CPU-minutes, one clkgen case 45 s and one ci_reset run 52 s, about 28 CPU-minutes for the three benches in a CI run against 69 before.

## The common-mode loop's crossing moved to 165 MHz at ss

The stability bench printed a common-mode unity-gain frequency of 164.7 MHz and 127.4 degrees of margin at ss, 1.62 V, -40 C with low resistors and capacitors (`signoff sim crossings/passives.toml stability --corner ss_cold_rc_low`, schematic), against 8 to 11 MHz elsewhere. The sign-off corner ss_cold, with high passives, does the same (215.4 MHz, 117.1 degrees, `signoff sim signoff/rodvoiceadc.toml stability --corner ss_cold`), so the passives are not the cause.

The loop gain itself is ordinary up to a few megahertz. At ss_cold_rc_low it is 31.4 dB at 10 kHz, with its first pole near 300 kHz, and it falls at 20 dB a decade to about 5 dB at 10 MHz. There it levels off into a shelf 1.5 to 5 dB above unity up to about 100 MHz, with the phase coming back from -68 to -25 degrees, and it first falls through 0 dB at 164.7 MHz where the output node's own capacitance rolls it off. At tt and ff_hot the same shelf lies 11 to 17 dB below unity, so the crossing sits on the 20 dB a decade slope at 8 to 9 MHz.

The shelf comes from the Ci switches. In phi2 each output reaches its Ci through two LVT transmission gates (W = 4 um NMOS, 8 um PMOS), whose gates see only 0.8 V of drive at 1.62 V with the plates at mid-supply. At ss_cold each conducts 0.30 mS against 1.63 mS at tt (3.3 kOhm against 0.61 kOhm). Above a few megahertz Ci and the sampling capacitors behind it are nearly a short, so the common-mode output load becomes these resistances, and the common-mode gain turns flat at gm times that resistance instead of falling. About half of the output's common-mode swing drops across each switch above 10 MHz at ss_cold, and only above 100 MHz at tt. The switch conductances differ by 14.7 dB, and the shelves by about 15 dB. At ss with 1.98 V the gates have more drive and the crossing is back at 9.6 MHz.

The loop is stable at every corner and crossing we ran. The gain crosses unity exactly once between 10 kHz and 1 GHz. On the five curves we plotted (tt, ss_cold, ff_hot and both passive crossings) the phase stays above -86 degrees wherever the gain exceeds 0 dB, and above -70 degrees at ss, where it is -52.6 degrees at the crossing (ss_cold_rc_low). The common-mode start-up at that crossing took 5 cycles (doc/crossings.md). The margin at ss is read near 200 MHz, where the schematic carries only estimated wire loads, so it must be read again once the OTA and the switches are drawn. The bench now prints the loop gain at 10 kHz and the number of unity crossings for both loops, and the rows cm_loop_gain (at least 20 dB) and cm_unity_crossing (exactly one) hold them at every corner. At tt, ss_cold and ff_hot they read 37.3, 32.7 and 38.6 dB with one crossing, and the differential loop reads 54.3 to 54.9 dB with one crossing.

## Where the rejected time points come from

On the clkgen deck at tt (a scratch copy with KLU and a 10 ns cap, frozen netlists, `rusage all`), 578 of 2031 time points were rejected, 28% as on the whole converter. They are truncation-error rejections rather than Newton failures. A Newton failure cuts the step by 8, and the step grows by at most 2 between points, so the point accepted after one is at most a quarter of the step before it. Only 15 of the 1453 accepted steps are, and 10 of those sit at the sources' own breakpoints (the CLK and RST_N edges), so at most 5 Newton failures remain, near the LCLK edges. The other rejections are steps that grew by up to 2 across a quiet stretch and were refused at the start of the next internal edge. They gather in the 25 ns after each CLK edge, where the clock generator's delay chains and the front end's switches toggle, with about 245 accepted steps each.

| Variant of the clkgen deck at tt | Rejected | Accepted | Figures |
|---|---|---|---|
| CLK edges 2 ns (bench as it is) | 578 | 1453 | reference |
| CLK edges 0.5 ns | 583 | 1463 | gap, capture and LATCH lag within 0.003 ns |
| CLK edges 5 ns | 584 | 1477 | gap, capture and LATCH lag within 0.003 ns |
| trtol = 14 (default 7) | 398 | 1056 | CIRST width -0.40 ns |
| itl4 = 40, and itl4 = 3 | 578 | 1453 | identical, so this build ignores itl4 |

The bench's own edge rate therefore does not set them, since the clock generator makes its edges itself, and the looser truncation tolerance that removes a third of them costs 0.4 ns on the RC-timed CIRST edge. Neither is worth taking. Device bypass shortens each point but was rejected above, and Gear integration was slower on the whole converter.

## The input gates leaked at low supply

At ff, 1.62 V, 85 C the offset bench read 0.443 mV at mid-scale and 0.757 mV with the code at -31 and VIN at that code (schematic gates with the extracted array, no mismatch, a copy of benches/offset.sp that saves the drain current of every input-gate device). In the middle of phi1 the 1 kOhm source carried 334 nA at code 0 and 635 nA at code -31. Most of it (270 and 469 nA) came through the off LVT PMOS of the capacitor in its reference phase. Its source sits at VREFP = 1.5 V and its gate at VDD, so at 1.62 V it is held off by only 0.12 V. Another 70 and 121 nA came through the off LVT PMOS reference gate of the sampling capacitor, and the NMOS gates added under 4 nA. The current crosses the source resistor and also the on-resistance of the sampling gate, which is why a 10 Ohm source left 0.11 mV.

A standard-Vt PMOS leaks about 2 pA in that place, but it leaves a gap near VIN = 1 V at ss, 1.62 V, -40 C where neither device of the gate conducts well (153 kOhm at W = 32, L = 0.35, and still 15.5 kOhm at L = 0.15, from a DC deck of the gate alone). The sampling PMOS therefore stays LVT at L = 0.7, which leaks 9.5 nA at W = 48, and the sampling NMOS goes to L = 0.3, which leaks a tenth of what it did at Vgs = 0 and is no worse at the mid-range VIN where the gate is weakest. The reference gates always get their full gate drive, so they are standard Vt. The PMOS is W = 20 to keep its 0.6 kOhm and the NMOS stays at W = 4.

| Figure (run) | Old gates | New gates |
|---|---|---|
| Offset at code 0, ff, 1.62 V, 85 C, no mismatch (scratch copy of benches/offset.sp) | 0.443 mV | 0.018 mV |
| Offset at code -31, same corner (scratch copy, then the offset_codes bench) | 0.757 mV | 0.003 mV |
| Worst input_switch_ron at ss_cold (`signoff sim signoff/rodvoiceadc.toml input_switch --corner ss_cold`) | 827 Ohm at 0.85 V | 1608 Ohm at 0.9 V |
| Settling at mid-scale, ss_cold (`signoff sim ... settling --corner ss_cold`) | 149.2 ns | 158.4 ns |
| PSRR at ff_hot and 1.62 V (`signoff sim ... psrr --corner ff_hot --at vdd=1.62`) | 34.5 dB | 67.8 dB |

The old PSRR figure comes from the same command run on a netlist with the old gates outside the build folder. Its phi2 supply gain was -34 dB, because the leakage through the source resistor follows VDD. What is left at 1.62 V comes partly from the input gates and partly from the DAC switches, whose standard PMOS (L = 0.15, W = 8) leaks 18 nA there with the same 0.12 V of gate drive. At ff_hot and 1.98 V the PSRR is 135.5 dB.

## Sample numbers name new draws after the gate change

The offset row's worst sample at ff_hot went from 0.064 mV (sample 7, README) to 0.118 mV (sample 5, `signoff sim signoff/rodvoiceadc.toml offset --corner ff_hot`). The gates did not cause it. The standard-Vt models take a different number of mismatch draws than the LVT ones, and the input switches are the first devices of the front end, so every device after them drew new values. In sample 5 the comparator's XM2 has a delvto of -31.5 mV with the old gates and -43.4 mV with the new ones. With the old sampling gates and the new reference gates, sample 5 reads 0.120 mV, and with the new sampling gates and the old reference gates 0.008 mV (old gates 0.010 mV). A figure quoted for a sample number therefore holds only for the netlist that made it.

## Offset at five codes

The offset_codes bench runs the front end of benches/offset.sp with the code at -31, -16, 0, +16 and +31 and VIN at that code, one deck a code, narrowband, with a 1 kOhm source. Five front ends in one deck took 1962 s against about 150 s for one (ff, 1.62 V, 85 C, default solver), so the bench runs five decks. A record cut from 16 to 12 cycles moved the +31 figure by 10 uV, because the drift there still changes over the first cycles after reset, so the bench keeps the 16 cycles of the offset bench. At 1.62 V (schematic with the extracted array, no mismatch, `signoff sim signoff/rodvoiceadc.toml offset_codes --corner C --at vdd=1.62`) it gives, in mV, signed so that a positive figure means the front end sees more than the code:

| Corner | -31 | -16 | 0 | +16 | +31 | CPU |
|---|---|---|---|---|---|---|
| tt | +0.0091 | +0.0091 | +0.0086 | +0.0069 | +0.0075 | 499 s |
| ss_cold | +0.0039 | +0.0048 | +0.0052 | -0.0024 | -0.0048 | 583 s |
| ff_hot | -0.0034 | +0.0178 | +0.0177 | +0.0172 | +0.0747 | 504 s |

## The front end against the model's charge equation

The same bench compares the front end's drift a cycle with the model. It runs model/params.tcl for the corner and replays cycles 8 to 15 of each code through the model's `+replay` mode, each from the deck's own state and with the DOUT that the deck's step shows. The model's drift is about +10 uV at every code, which is the finite-gain leak of the state it starts from. The difference at code 0 is the front end's offset, which the model leaves out and the offset rows judge, so transfer_diff_uv is the worst change of the difference from code 0. It is held to 0.004 LSB (94 uV), the unit array's INL design target, since an error that the model leaves out adds to the transfer like the array's own INL.

| Corner (at 1.62 V) | -31 | -16 | +16 | +31 (uV) |
|---|---|---|---|---|
| tt | +1.0 | +0.9 | -1.9 | -1.6 |
| ss_cold | -0.8 | -0.2 | -7.9 | -10.7 |
| ff_hot | -21.1 | +0.5 | -0.9 | +57.6 |

Inside the -3 dBFS swing (22.6 LSB) the difference stays within 8 uV at every corner. At ff, 1.62 V, 85 C it rises near the rails: with the earlier W = 32 PMOS and KLU with device bypass it was +7, +19, +33 and +88 uV at +24, +28, +30 and +31, and +1, -5, -16 and -28 uV at -24, -28, -30 and -31. It follows the on-resistance of the path that carries B's charge in phi2, which near VREFP is the PMOS alone. At +31 the offset read 0.103 mV at W = 32, L = 0.7, 0.168 mV at L = 1.0 and 0.082 mV at W = 48, L = 0.7, so we took W = 48. A 10 Ohm source took 12 uV off it, and a clock period of 2 us added only 3 uV, so it is neither incomplete settling nor leakage onto a floating node. P1E and P2E fall 6.5 ns before the bottom-plate gates at every level from 0.2 to 1.4 V, so bottom-plate sampling holds, and the kit's MIM model is linear. At +31 the DAC moves its charge in about 3 ns while B's comes through the gate and the source about ten times slower, so SP swings to 0.34 V at the start of phi2. We think some charge is lost during that swing, but its path was not found. The cause is therefore the sampling gates' on-resistance against VIN acting at the start of phi2, and it is not modelled. It stays outside the signal swing and under the 94 uV row at every corner.

## Settling at the signal peak

The settling bench now also times a one-LSB step with VIN 22 LSB above mid-scale, near the -3 dBFS peak of 22.6 LSB, and the code stepping from 23 to 22 with DOUT held at 0. B's halves then take a net 22 LSB of charge through the 1 kOhm source and the gates in phi2, which cancels at mid-scale. The peak case runs after the mid-scale case in the same ngspice process, by alterparam and reset, and settle_ns is the worse of the two. At ss_cold it reads 158.39 ns at mid-scale and 140.20 ns at the peak (schematic with the extracted array, `signoff sim signoff/rodvoiceadc.toml settling --corner ss_cold`, 204 s for both cases). A shorter record for the peak case, with the step in cycle 6 instead of 8, read 187.0 ns because the loop has not settled from reset, so both cases keep the step in cycle 8. In the two-core CI run recorded in the README the peak case was the worse one at tt (182.0 ns against 140.2 ns at mid-scale) and at ff_hot (169.3 against 134.6 ns), which leaves 18 ns of the 200 ns row at tt. Why the peak case settles more slowly at tt and ff_hot than at ss_cold was not traced.

## Solver settings of the offset decks

We compared the solver settings on the offset decks at ff, 85 C (schematic with the extracted array). The figures are quoted to 1 uV, and a run at reltol 1e-5 moved the code 0 figure by only 0.001 uV, so that is the deck's numerical floor.

| Run | Default | KLU | KLU and bypass |
|---|---|---|---|
| offset.sp, code 0, 1.62 V, no mismatch | 0.0177463 mV, 131 s | | 0.0179168 mV, 79 s |
| offset.sp, sample 5, 1.98 V | 0.118139 mV, 157 s | 0.118150 mV, 95 s | 0.119987 mV |
| offset_codes.sp, +31, 1.62 V, W = 32 | 0.0967547 mV, 187 s | 0.0968524 mV, 125 s | 0.1033 mV, 88 s |

Bypass alone moved the +31 figure to 0.1072 mV. Over the eight ff_hot samples the runs with and without bypass differ by up to 3.3 uV (sample 3). Device bypass therefore moves these figures by more than their resolution, and both decks take KLU alone, which moves them by 0.1 uV at most and saves a third to 40% of the time.


## A sign change of the DAC disturbs the auto-zero at ss_cold

The state residual at ss_cold read 0.196 LSB rms against 0.023 LSB at tt (`signoff sim signoff/rodvoiceadc.toml track --corner ss_cold`, extracted array, with an earlier cut of the new input gates). Almost all of it sat in pairs of cycles in the ramp through zero: +0.85 LSB in each cycle where PRED stepped from -1 to 0 and -0.83 LSB in each where it stepped from 0 to -1, and nothing where it stepped between 0 and +1. Those are the steps that change POL. In phi1 every dac_switch sets its unit from its sign input whether the unit is selected or not, so a change of POL moves all 31 magnitude units of each DAC half by the reference span at the LCLK update edge, 154 ns before phi1 ends. The OTA, auto-zeroed in unity feedback, takes that on its outputs. In cycle 150 OUTN - OUTP went from 26 mV to -878 mV at the edge, rang through +163 mV, and was still 94 mV from its level at the end of phi1, against 0.2 mV in a cycle without a sign change. The auto-zero therefore stores part of the kick, which the next phi2 integrates and the next sign change takes back. The error comes and goes in consecutive cycles, so its spectrum has a zero at DC and little of it falls in the band, which was not measured. The track error and the code comparison did not see it. At tt and ff_hot the auto-zero settles in time. The row state_residual was listed as pending at ss_cold, with a fix to hold unselected units still across a change of POL in phi1 or to move the update edge earlier.

The fix holds every unselected unit still. dac_switch now computes UP = SEL and (NEG xnor P2) in one complex gate followed by an inverter (xschem/dac_switch.sch), so an unselected unit rests on VREFN in both phases, whatever its sign input, and a selected unit moves as before. A change of POL then moves only the units whose selection changes, one unit for each step of PRED, like the stabilizing unit that moves in every phi1 anyway. The charge each unit moves in phi2 is the same as before, so the model and the DAC's charge equation do not change. It departs from the plan's phase table, which puts every magnitude unit at the level of its sign in phi1. With the new gate (`signoff sim signoff/rodvoiceadc.toml track --corner ss_cold` and `--corner tt`, schematic blocks with the extracted array) the state residual read 0.0137 LSB rms at ss_cold and 0.0123 LSB at tt, track error 0.53 and 0.57 LSB, and the code comparison 2 LSB at both. The DAC sign bench still gives sign_match = 1, settling read 158.7 ns (mid-scale) and 141.3 ns (peak) at ss_cold and 140.2 and 181.7 ns at tt, and offset_codes at ff, 1.62 V, 85 C gave a worst offset of 0.0754 mV and a transfer difference of 58.25 uV (57.6 uV before). Each of those is one run at one corner. The two-core CI run of 24d1033 gave the same residuals at tt and ss_cold and 0.0158 LSB at ff_hot.

## The tail fault had moved to another device

The planted fault ota_tail_length was written when the OTA's tail was W = 16 um with four fingers. The tail later became W = 32 um with eight, and `patch` still applied the fault with a fuzz of 2, 171 lines down, to the first `L=1` it found: MNB1, one of the folding current sinks. The fault was still caught, but its header described a device it no longer touched. It was found when the patch was applied in a scratch copy and the netlist still showed MT at L = 1. The patch was rewritten against the present tail, and it now applies with no offset and no fuzz.

## Planted faults aimed at the stability bench

The planted faults on the OTA tail and on the PMOS cascode bias were aimed at integrator_settling and sndr. A fault reruns its row at every corner, and the settling transient with a slowed OTA took 9 to 12 minutes a corner, and the model bench 24 runs, about 13 minutes of a two-core CI run between them. Both faults slow the integrator's loop, so they are now aimed at a new project row, integrator_ugf, read from the stability bench's .ac runs, which take seconds. The row holds the differential loop's unity-gain frequency to at least 5.5 MHz: a single-pole loop needs ln(1000) = 6.9 time constants to settle to 0.1%, and the settling row allows 200 ns, so the time constant may be at most 29 ns even with no slewing and no edge delay. The schematic gives 12.3 to 13.0 MHz over the corners. With the faults planted in a scratch copy (`signoff run signoff/rodvoiceadc.toml --only faults`) the row read 2.57 to 2.92 MHz with the long tail and 0.28 to 0.30 MHz with the short cascode diode, at all three corners. At tt the stability bench printed a loop gain at 10 kHz of 37.6 dB with the long tail and 10.7 dB with the short diode, against 54.8 dB without a fault.

## Solver tolerances of the offset and whole-converter decks

The offset decks spend most of their time at the clock edges: the code-0 offset_codes deck at tt and 1.62 V takes about 12,400 accepted and 4,500 rejected time points in 16 cycles, 28% of them in the 4.5 cycles of reset, where the clocks already run. Each row below is one run of that deck outside signoff, with the netlists of the two-core CI run of 077fc54, and the figure is the code-0 offset.

| Option added to KLU | Accepted | Rejected | Offset |
|---|---|---|---|
| none | 12,422 | 4,491 | 9.504 uV |
| itl4 = 20, 40 or 100 | 12,422 | 4,491 | 9.504 uV |
| tmax 100 ns (tstep 100n) | 11,668 | 4,460 | 9.487 uV |
| trtol = 30 | 5,954 | 1,878 | 9.602 uV |
| chgtol = 1e-12 | 3,133 | 528 | 4.172 uV |

The truncation error of the charges sets the step, so trtol and chgtol are the only settings that matter, and itl4 changes nothing in this build. trtol = 30 more than halves the time, but on the offset bench at tt it moved sample 1 from 16.54 to 17.24 uV and sample 2 from 25.85 to 22.55 uV, more than the 1 uV the figures are quoted to, and on cm_startup at tt it moved the first common-mode sample by 6 mV and the start-up counts from 5 to 16 (from VDD) and 15 (from VSS). chgtol = 1e-13 in the whole-converter deck at tt cut its time from 6.62 to 3.49 s a cycle (two runs side by side on one machine), but the track error went from 0.57 to 2.37 LSB and the code comparison from 2 to 4 LSB, so the summing nodes' charge needs the default tolerance. reltol = 1e-3 in cm_startup moved the common mode by 7 mV.

A milder setting, trtol = 14, was then tried on the offset decks with the new DAC gate. On one offset run at tt (sample 1, each run on a core of its own, `rusage all`) it cut the iterations from 70,523 to 56,355 and the time from 124 to 94 s. Over the eight ff_hot samples the offset moved by at most 0.27 uV (sample 7, 33.56 to 33.83 uV; sample 5, the worst, 118.19 to 117.94 uV), at tt by 0.07 uV, and on offset_codes at ff, 1.62 V, 85 C by at most 0.7 uV (code -31), with the transfer figure going from 58.25 to 58.42 uV. Those moves are under the 1 uV that the offsets are quoted to, so both offset decks take trtol = 14. On cm_startup at tt it kept the counts but moved the first common-mode sample by 0.12 mV, more than the 0.1 mV resolution of the levels, so cm_startup keeps the default. In the whole-converter deck at tt (reltol 1e-3, KLU and bypass) trtol = 14 took 5.26 s a cycle, but PRED never acquired the input: the track error read 27.7 LSB and the code comparison 30 LSB. Why was not traced, and that deck keeps the default.

## Command benches ran ngspice on two threads

signoff starts the decks of deck benches with its own settings, one thread a run among them. A command bench runs ngspice itself, and only the whole-converter bench wrote those settings into its folder. The offset_codes decks and the model's parameter decks (model, rails, psrr and offset_codes) ran without them, and ngspice then starts two threads: a run outside signoff took 252 s of user time in 151 s. measure/spiceinit.tcl now writes the settings for every command bench (model/decks.tcl calls it on entering the run folder). The model's parameters at tt, samples 1 and 2, and every offset_codes figure at ff, 1.62 V, 85 C came out the same to every printed digit with one thread as with two.

## The DAC gate's cost in simulation

The new dac_switch gate toggles P2_N and its inner nodes in all twelve switches at every edge of P2, where the old one moved only in selected units. On the offset deck at tt (sample 1, each run on a core of its own) it took 70,523 iterations and 124 s against 68,662 and 112 s with the old gate. The whole-converter run took 5.30 and 5.62 s a cycle at tt and ss_cold in the two-core CI run of 24d1033, with the machine otherwise idle, 6.62 and 6.66 s in that of a95daba, and 5.1 to 6.5 s over the corners with the old gate in that of 077fc54, so the machine's load moves those times by more than the gate does. A variant that gates P2 with SEL first, so that nothing in an unselected unit toggles, needs four more devices a switch; it took 71,567 iterations and 140 s on the same deck, and it changes the mismatch draws of every device after it, so it was not taken.

## Records cut for two cores

The offset and offset_codes decks now end at 15.3 us, 60 ns after their last state sample, instead of 16 us. On the offset bench at tt (two samples) every printed digit stayed the same. KLU went into the settling deck (0.003 ns and 0.045 ns moves at tt, against the 0.1 ns the figures are quoted to) and the logic co-simulation (both error counts 0 at tt). cm_startup reads 12 cycles after the release instead of 16, since the counts and the closeness of every sample to the 1 mV band, read from the 16-cycle records of the CI run of 077fc54, give the same counts at every corner. Record lengths and tolerances are given in each deck. The project rows of the offset_codes bench now come first among the project rows, because signoff starts the benches in the order of their rows, and in the CI run of 077fc54 the offset_codes run at ff_hot started last and ran alone for 11 minutes while the other core stood idle.

## Drawing the integrator's blocks

The OTA, the CMFB and the comparator are drawn in Magic (layout/ota.tcl, layout/cmfb.tcl, layout/comparator.tcl), and each has a configuration of kind analog with a row on that block. The OTA's and the CMFB's rows come from the loop-gain bench, which needs the bias block as well, and signoff fails a row whose bench uses a block with no layout ("bias has no layout yet; met on the schematic") even where that block is only listed for the bench. So the bias block is drawn too (layout/bias.tcl), and signoff/ota.toml and signoff/cmfb.toml list all four blocks drawn and extracted, each with its own row.

## Extracted fingers cost 13% of a transient

Magic extracts every gate finger as a transistor of its own, so signoff's extraction of the OTA has 100 transistors where the schematic has 11 (88 fingers and 12 shorted dummies). The settling deck at tt took 199 s of CPU with the OTA and the CMFB extracted that way, against 176 s from the schematics and 186 s with the OTA's fingers merged in a trial netlist (each run on a core of its own, settle_ns 182.77, 181.73 and 182.80 ns). The benches now simulate the project's own netlists: tools/extract.tcl extracts the flattened block with Magic (capacitance only, every capacitor kept), and tools/merge_fingers.tcl writes the fingers of each transistor back as one device with the summed width, nf and junction areas, and leaves out the dummies whose drain, gate and source are on their bulk. signoff takes them through `extracted`, matches them against the schematics in LVS and checks their capacitance against its own extraction. With the OTA, the CMFB and the bias block on these netlists the settling deck took 194 s against 190 s from the schematics in a pair of runs side by side (settle_ns 182.76 and 181.73 ns). A merged device also draws its mismatch once, as the schematic's single instance does, where separate fingers each drew their own.

## The comparator's cross tracks

On the first extraction of the comparator its offset without mismatch was -6.2 mV, because OB's cross-coupling track ran beside LATCH and OA's beside the inverter node OAB. VSS shields on metal3 now lie on both sides of the DA/DB drain tracks and of the OA/OB cross tracks, and the offset without mismatch reads 0.0 mV (within the bench's 0.05 mV step) at every corner. The planted layout fault draws the OA track on past its last gate to the edge of the core (about 1.3 fF more on OA than on OB), which gives 3.6 to 18 mV. The extracted comparator decides more slowly than its schematic, 0.79 ns against 0.45 ns at tt and 1.54 ns against 0.82 ns at ss_cold for 1 mV, still under half the 3 ns row.

## Magic's device generators and units

The kit's generators scale their shapes by Magic's current units. Called with `units microns` in force they left out their contacts and metal1, so every layout script switches to `units default` around each generator call.

## SPEED leaks at ff_hot

The bias block's bench showed that the wideband current of the NMOS bias unit is not twice the narrowband one at ff_hot: 1.87 (schematic 1.872, extracted 1.870) against 2.00 at tt and 1.99 at ss_cold. In narrowband the switched-off SPEED switch MSW (LVT, gate at VDD) leaks about 0.4 uA from FAST into VBN, so the unit carries 5.95 uA instead of 5.54 uA. Narrowband then runs slightly faster and hotter than designed at ff_hot. No row depends on the ratio, and the switch is unchanged; a standard-Vt or longer MSW would remove the leak.

## Planted faults on drawn blocks

The OTA's tail length and the bias block's cascode diode length are now entered wrong in both the schematic and the layout script, since the benches simulate the extracted blocks and a slip in the schematic alone no longer reaches them (LVS would catch it first). Their patches say so.

## The extracted comparator misses the 10 uV row

With the drawn comparator in the converter's configuration, comparator_resolves_10uv fails at every corner: benches/comparator.sp reads both its +5 uV and its -5 uV inputs as 0. The schematic is exactly symmetric and passes. A ramp rising in 4 uV steps from -100 uV (one decision every 20 ns, a scratch copy of the offset bench) puts the extracted comparator's threshold without mismatch at +6 uV at tt, +18 uV at ss_cold and -18 uV at ff_hot. So at tt and ss_cold the threshold alone misses the +5 uV case, and at ff_hot, where -18 uV should have read +5 uV as 1, the decision just before it (-0.5 mV) must leave a memory of more than 20 uV, which was not traced. The extraction shows INP coupled to DA by 0.332 fF and INN to DB by 0.312 fF, from the input tracks that cross the axis at two heights above the upper row. One attempt is recorded: INN's upper gate got a metal1 riser that mirrors INP's, and the threshold at tt moved to +30 uV, so it was taken out. The row stays in signoff/pending. A crossing of the two input tracks with a twist at the axis is the next step. The 21 mV worst offset over 8 mismatch samples is what the converter's loop sees, and it is three orders above this residue.

## Two-core CI over its limit, and two runs of the same netlists

The clean-clone run pinned to two cores (`taskset -c 0,1 bash .ci/run`) must end within 80 minutes. The run of 6257554 on 2026-12-25 took 109.1 minutes and the run of c5730d5 took 102.8. The commits between the two change only documents and signoff/pending, so both runs simulated the same netlists. Summed over each bench's run folders, the spec check took 213.7 CPU-minutes in the run of 6257554 and 200.6 in the run of c5730d5. Between the two runs, track took 19% more CPU time and offset 24% more, while power_narrow took 36% less and logic_cosim 43% less (README, table of CPU minutes). Part of the rise since 24d1033 (163.3 CPU-minutes) is therefore the machine's speed, which moves by a third from hour to hour. Both runs stay above 200 CPU-minutes, though, so the benches have to get shorter. The miss stays in signoff/pending as ci_two_core_time, and no fix has been made yet.

Several figures also differ between the two runs, although the netlists, seeds and ngspice settings are the same. These are the figures that the README and datasheet print from the run of c5730d5, each against the run of 6257554:

- power at tt: 0.428 against 0.441 mW
- state_residual: 0.0151, 0.0120 and 0.0121 LSB against 0.0159, 0.013 and 0.0144 at tt, ss_cold and ff_hot
- transfer_agreement at ff_hot and 1.62 V: 59.9 against 60.28 uV
- offset_codes at ff_hot and 1.62 V: 0.077 against 0.0776 mV

The other figures of the README's results table, compared row by row, came out the same to the digits it gives, including track (0.57, 0.53 and 0.47 LSB), model_agreement, the model's SNDR and harmonic rows, settling, the loop margins and power_narrowband. Every changed figure is still within its limit. The cause of the spread was not traced. It is open whether the runs differ in their time steps, in the d_cosim exchange or in something else, and no run was repeated to find out.
