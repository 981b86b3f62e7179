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

The array's INL design target is 0.004 LSB, because the sign-magnitude DAC is odd, so its bit errors land on the third harmonic inside the band. With 4 x 4 um units the schematic array gave 0.0056 LSB at tt sample 5 (0.0058 at ff_hot). We took the bit errors that dac_inl printed for the 8 tt samples (`signoff sim signoff/rodvoiceadc.toml dac_inl --corner tt --samples 8`) and ran the loop equations of the README on them for 65,536 cycles with a -3 dBFS sine on bin 67 (1022 Hz) at 1 MHz (`python3 tools/dac_harmonics.py build/signoff/rodvoiceadc.sim.dac_inl/spec/dac_inl`). These estimates come from the ideal loop with the schematic array's weights, without noise, OTA gain or clipping.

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
