# rodvoiceadc

rodvoiceadc is a predictive oversampling ADC macro for a voiceband telephony codec on SKY130, with 1.8 V devices only. A 6-bit sign-magnitude up/down counter predicts the input, a balanced switched-capacitor integrator accumulates the input minus the prediction plus one stabilizing LSB, and a StrongARM comparator decides every cycle which way the counter steps. The counter state follows the input with first-order noise shaping. The structure follows the ISSCC 1987 paper "An Oversampling ADC Macrocell with Rail-to-Rail Input Voltage Capability" (Yukawa et al., NEC).

The macro takes a single-ended input from 0 to 1.5 V (VREFN to VREFP) and runs at 1 MHz for the narrowband mode (300 to 3400 Hz) or 2 MHz for the wideband mode (50 to 7000 Hz). It gives the comparator decision (DOUT) and the 6-bit predictor state (PRED) every cycle. A decimation filter takes PRED and is not part of this macro.

```
   VIN (1 kOhm)                     VREFP  VREFN
      |                               |      |
 +--------------+   +------------------------------------+
 | input_switch |-->| unit_array: Cs A and B (2 x 64),    |
 | (LVT TGs)    |   | DAC+ and DAC- (31 + 1 units each)  |
 +--------------+   +------------------------------------+
                          | SP  SN              ^ bottom plates
                    +--------------+      +------------+
                    | integrator   |      | dac_switch |<-- POL, MAG[4:0], DOUT
                    | ota, cmfb,   |      +------------+
                    | AZ, Ci reset |<-- CIRST          ^
                    +--------------+                   |
                          | OUTP OUTN            +-----------+
                    +--------------+   DEC       | predictor |--> PRED[5:0], DOUT
                    | comparator   |------------>| (SV, hd)  |
                    +--------------+             +-----------+
 CLK --> clkgen (P1, P2, early phases, LATCH, LCLK, CIRST)
 IBIAS, SPEED --> bias (cascode mirrors, VOCM)
```

## How it works

In units of one LSB (23.4 mV, a 64th of VREFP - VREFN), with the input x measured from mid-scale, cycle n computes

    u[n] = u[n-1] + x[n] - p[n] - y[n-1]
    y[n] = sign(u[n])
    p[n+1] = clamp(p[n] + y[n], -31, +31)

where u is the integrator state, y the decision (+1 for DOUT = 1) and p the predictor. The integrator therefore only ever holds the difference between the input and the prediction plus the stabilizing LSB, about two LSBs of swing at any input. The predictor's mean is exact. At some DC levels its dither spans four codes, so one cycle's PRED can lie up to 1.66 LSB from the input (a figure of the ideal recursion above, from the cycle-level analysis in rodvoiceadc architecture, section Loop), and tracking is judged on PRED's 4-cycle mean.

Phi1 (CLK high) auto-zeroes the OTA, fills sampling capacitor A from VIN and sets up the DAC's bottom plates: each selected unit at the level of its sign, and each unselected unit on VREFN, where it stays in phi2. Phi2 (CLK low) closes Ci around the OTA and moves the charge of B's input and the DAC onto it. The two sampling capacitors are filled on alternate half-cycles, which turns the single-ended input into a balanced charge. Each one is split into halves tied to VREFP and VREFN, so the common mode comes from charge sharing with no VCM buffer. The comparator fires at the end of phi2. The logic clock LCLK captures the decision into DOUT at least 20 ns later, and its falling edge steps the counter from DOUT alone, so a slow decision can never reach the counter bits differently. After ten equal decisions in a row the overload rule resets Ci in the next phi1, which keeps a large input step from winding the integrator up.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | in | 0 to 1.5 V, from a 1 kOhm source |
| VREFP, VREFN | in | 1.5 V and 0 V |
| IBIAS | in | 10 uA sunk into the bias block |
| CLK | in | 1 MHz (SPEED = 0) or 2 MHz (SPEED = 1), 50% duty |
| SPEED | in | static, 1 selects wideband and doubles the integrator bias |
| RST_N | in | low resets the predictor, shorts Ci, clears the comparator latch and presets the CMFB |
| DOUT | out | comparator decision, 1 = up |
| PRED[5:0] | out | predictor state, PRED[5] = 1 is negative, PRED[4:0] the magnitude |

## Blocks and files

| Block | Source | Notes |
|---|---|---|
| bias | xschem/bias.sch, layout/bias.tcl | cascode mirrors from IBIAS, SPEED doubles the OTA units, VOCM from 25 matched poly segments |
| ota | xschem/ota.sch, layout/ota.tcl | fully differential folded cascode, LVT NMOS input pair as a common-centroid quad, every pair interdigitated between dummies |
| cmfb | xschem/cmfb.sch, layout/cmfb.tcl | switched-capacitor CMFB, preset by RST, its four MIM units in one mirrored row between dummies |
| comparator | xschem/comparator.sch, layout/comparator.tcl | StrongARM latch with an SR output, cleared by RST_N, input pair as a cross-quad and the core mirrored |
| clkgen | xschem/clkgen.sch | non-overlapping phases, early phases, LATCH, LCLK timed by poly resistors and MIM capacitors, CIRST |
| unit_array | xschem/unit_array.sch, layout/unit_array.tcl | 192 cap_mim_m3_1 units of 7 x 7 um, one instance each (schematic made by tools/gen_unit_array.tcl), drawn in Magic as a 12 x 16 common-centroid core with a dummy ring |
| dac_switch | xschem/dac_switch.sch | bottom-plate switch of one DAC bit, one signed input; an unselected bit rests on VREFN |
| input_switch | xschem/input_switch.sch | LVT transmission gates of one sampling capacitor, standard-Vt reference switches |
| integrator | spice/integrator.spice | OTA, CMFB, auto-zero and Ci switches, Ci, Ci reset |
| frontend | spice/frontend.spice | input switches, array, DAC switches, integrator |
| rodvoiceadc_analog | spice/rodvoiceadc_analog.spice | the whole analog macro |
| predictor | rtl/predictor.sv | DOUT flip-flop, sign-magnitude counter, polarity, overload rule |

Five blocks are drawn in Magic Tcl with the kit's device generators (`make layout`): the unit array, the OTA, the CMFB, the comparator and the bias block. Each has a configuration of kind analog in signoff/ (DRC in KLayout's deck and Magic's rules, LVS with Magic and netgen, capacitance extraction and its own rows at the three corners), and a picture in doc/plots/. The benches simulate the four transistor blocks from the project's own extraction, build/netlist/CELL.spice, in which tools/extract.tcl takes Magic's flat capacitance extraction and tools/merge_fingers.tcl writes each transistor's fingers back as one device and leaves out the shorted dummies (design notes). signoff matches these netlists against the schematics and checks their capacitance against its own extraction. The unit array is simulated from signoff's extraction. The clock generator, the DAC switches and the input switches are still simulated from their schematics, as are the switches and Ci in spice/integrator.spice, and the estimated wire loads there and in spice/frontend.spice and spice/rodvoiceadc_analog.spice stand for the nets between blocks (Ci's plates, the OTA outputs to the switches and the comparator, VIN, P2 and DEC). No estimated load lay on a net inside a drawn block.

The predictor runs inside ngspice through d_cosim and Icarus (benches/include/predictor_cosim.spice), with bridges of explicit delay and kit sky130_fd_sc_hd buffers on its outputs. For the power bench it is synthesised by Yosys onto sky130_fd_sc_hd and simulated as the kit's transistor cells (benches/include/predictor_gates.spice).

## Results

Five blocks are drawn and extracted with capacitance only: the unit array, the OTA, the CMFB, the comparator and the bias block. Every bench of signoff/rodvoiceadc.toml simulates those extracted views ("extracted blocks" below), while the clock generator, the DAC switches, the input switches and the switches of spice/integrator.spice are simulated from their schematic netlists. The predictor runs as its RTL in d_cosim, as kit gates, or inside the model, whose parameters come from decks of the extracted blocks at the same corner and sample. The figures below come from `signoff run signoff/rodvoiceadc.toml` in one `.ci/run` on a clean clone pinned to two cores (`taskset -c 0,1`) on 2026-12-24 (commit c5730d5, started 10:29 UTC), at the typical (tt, 1.8 V, 27 C), slow-cold (ss, 1.62 V, -40 C) and fast-hot (ff, 1.98 V, 85 C) corners. The worst value over the corners is given, and rows with mismatch take 8 fixed-seed samples at each corner. Mismatch draws follow the devices of the simulated netlist, so a sample number names other draws than in runs with the schematic blocks. doc/datasheet.md gives every row with its source. In that run 42 of the 43 rows were met. comparator_resolves_10uv is missed on the extracted comparator and stands in signoff/pending (below), so signoff/rodvoiceadc.toml ended SIGNOFF OPEN. The five block configurations ended SIGNOFF PASS.

| Row | Limit | Worst | From | At |
|---|---|---|---|---|
| SNDR, -3 dBFS, narrowband (300 to 3400 Hz) | at least 70 dB | 78.96 dB | model, extracted blocks, noise estimated from .noise | ss_cold, sample 3 |
| Worst harmonic, same conditions | at most -73 dBc | -81.27 dBc | model, extracted blocks | ss_cold, sample 3 |
| SNDR, -3 dBFS, wideband (50 to 7000 Hz), project row | at least 70 dB | 77.95 dB | model, extracted blocks, noise estimated from .noise | ss_cold, sample 2 |
| PSRR, 1 kHz ripple (stretch) | at least 60 dB | 135.2 dB | model, supply gains from .ac | ss_cold |
| PSRR at ff, 85 C and 1.62 V, project row (stretch) | at least 60 dB | 67.8 dB | model, supply gains from .ac | ff_hot at 1.62 V |
| Model against transistors, largest code difference over 201 cycles from the release | at most 2 LSB | 2 LSB | model and transistors, extracted blocks | every corner |
| State residual against the model, rms, project row | at most 0.05 LSB | 0.0151 LSB (0.0120 at ss_cold, 0.0121 at ff_hot) | model and transistors, extracted blocks | tt |
| Predictor tracking: PRED's 4-cycle mean against the input 2.5 cycles earlier, DC at x = -27.7 LSB and a ramp of 0.1 LSB a cycle (track_error_lsb) | at most 1.5 LSB | 0.57 LSB | extracted blocks | tt |
| Integrator settling to 0.1%, wideband, mid-scale and signal peak | at most 200 ns | 182.8 ns (peak case; 158.4 ns at mid-scale, ss_cold) | extracted blocks | tt |
| Integrator phase margin, wideband | at least 60 deg | 81.1 deg | extracted blocks | ss_cold |
| Integrator loop unity-gain frequency, wideband, project row | at least 5.5 MHz | 12.2 MHz | extracted blocks | ss_cold |
| CMFB loop phase margin, wideband | at least 45 deg | 97.1 deg | extracted blocks | ff_hot |
| CMFB loop gain at 10 kHz, project row | at least 20 dB | 32.1 dB | extracted blocks | ss_cold |
| CMFB loop unity crossings, project row | exactly 1 | 1 | extracted blocks | every corner |
| Common-mode start-up from either rail | at most 10 cycles | 7 cycles | extracted blocks | ff_hot |
| Input-referred offset after auto-zero | at most 1.5 mV | 0.118 mV | extracted blocks | ss_cold, sample 5 |
| Offset at codes -31, 0 and +31 with VIN at the code, 1.62 V, project row | at most 1.5 mV | 0.077 mV | extracted blocks | ff_hot at 1.62 V |
| Static transfer against the model's charge equation, codes -31 to +31, 1.62 V, project row | at most 94 uV | 59.9 uV (at +31) | extracted blocks and model | ff_hot at 1.62 V |
| 6-bit DAC INL | at most 0.02 LSB | 0.0034 LSB | extracted array | ff_hot, sample 2 |
| Power, wideband, analog and logic gates | at most 0.7 mW | 0.428 mW | extracted blocks | tt |
| Power, narrowband, analog and logic gates, project row | at most 0.35 mW | 0.236 mW | extracted blocks | tt |
| Comparator decision, 1 mV input | at most 3 ns | 1.53 ns | extracted comparator | ss_cold |
| Comparator resolves 10 uV, project row | at least 1 | 0, missed (pending) | extracted comparator | every corner |
| Non-overlap gap | at least 2 ns | 3.78 ns, and 3.00 ns at ff, 1.98 V, -40 C | clkgen schematic, extracted blocks | ff_hot |
| LATCH after P2E | at least 0.5 ns | 1.05 ns | clkgen schematic, extracted blocks | ff_hot |
| LCLK capture edge after the comparator fires | at least 20 ns | 28.1 ns | clkgen schematic, extracted blocks | ff_hot |
| LCLK update edge after the capture edge | at least 20 ns | 28.4 ns | clkgen schematic, extracted blocks | ff_hot |
| LCLK update edge ahead of the end of phi1 | at least 100 ns | 156.5 ns | clkgen schematic, extracted blocks | ss_cold |
| Ci left after one overload reset | at most 0.1 LSB | 0.014 LSB | extracted blocks | ff_hot |
| Input switch on-resistance over VIN | at most 10 kOhm | 1608 Ohm | input switch schematic | ss_cold |
| PRED's mean error with VIN at a rail, 1,000 cycles, project row | at most 1.5 LSB | 1.08 LSB | model | tt |
| Cycles to recover from a rail, project row | at most 10 cycles | 0 | model | every corner |
| Predictor testbench, failures | at most 0 | 0 | RTL | once |
| Unknown outputs after reset, Icarus | at most 0 | 0 | RTL | once |
| Routing violations, stock OpenROAD flow | at most 0 | 0 | routed predictor | once |
| Setup and hold slack, 5% derate | at least 0 ns | 23.79 and 0.89 ns (slow), 26.05 and 0.27 ns (fast) | routed predictor | slow and fast libraries |

The extracted comparator reads both the +5 uV and the -5 uV input of the comparator bench as 0 at every corner. Its threshold without mismatch, from a ramp rising in 4 uV steps, is +6, +18 and -18 uV at tt, ss_cold and ff_hot, against a worst offset of 21 mV over 8 mismatch samples. The design notes give what was seen and tried, and the row stays in signoff/pending until the input crossing is redrawn.

## Drawn blocks

Each drawn block has its own configuration, which runs DRC (KLayout's deck and Magic's rules), LVS with Magic and netgen, the extraction, and its rows on the extracted block at the three corners. The OTA's and the CMFB's rows come from the integrator's loop-gain bench, which needs the bias block and the comparator too, so those configurations list all four blocks drawn and extracted. The figures come from the CI run above.

| Block | Area | Wiring capacitance | Row | Limit | Worst |
|---|---|---|---|---|---|
| ota | 3842 um2 | 540 fF | Integrator loop phase margin (ota_pm) | at least 60 deg | 81.1 deg (ss_cold) |
| | | | Integrator loop unity-gain frequency (ota_ugf) | at least 5.5 MHz | 12.2 MHz (ss_cold) |
| cmfb | 1459 um2 | 142 fF | Common-mode loop phase margin (cmfb_cm_pm) | at least 45 deg | 97.1 deg (ff_hot) |
| | | | Common-mode loop gain at 10 kHz (cmfb_cm_gain) | at least 20 dB | 32.1 dB (ss_cold) |
| comparator | 579 um2 | 73 fF | Offset, 8 mismatch samples (comparator_offset), design target | at most 40 mV | 21.1 mV (ff_hot, sample 3) |
| | | | Offset without mismatch (comparator_systematic_offset) | at most 0.3 mV | 0.0 mV (0.1 mV steps) |
| | | | Decision for 1 mV (comparator_decision) | at most 3 ns | 1.54 ns (ss_cold) |
| bias | 5618 um2 | 320 fF | VOCM / VDD (bias_vocm_ratio) | 0.51 to 0.53 | 0.520 |
| unit_array | | | INL of the array alone (array_inl), design target | at most 0.004 LSB | 0.0034 LSB (ff_hot, sample 2) |

In the OTA the input pair is a common-centroid quad of four W = 20 pieces between LVT dummies, with the tail split into two halves outside it. The folding sources, both cascode pairs and the sinks are interdigitated A B B A rows with dummies at both ends, mirror-symmetric about the middle, and the summing-node straps (INM, INP) stay short, with a VSS strap between them and the bias lines and no output wire beside them. The CMFB's four MIM units sit in one row, C2P C1P C1N C2N, between two dummy units, with the P-side switches a mirror image of the N side and a VSS sheet between the plate drops and the phase lines. The comparator's input pair is a 2 x 2 cross-quad with dummies at both ends of each row, the latch is mirrored about its axis, and VSS shields lie on both sides of the DA/DB drain tracks and the OA/OB cross tracks. The bias block's divider is 25 equal poly segments (12 for the upper resistor, 13 for the lower, alternating) between two dummy segments.

![OTA layout](doc/plots/ota.png)

![CMFB layout](doc/plots/cmfb.png)

![Comparator layout](doc/plots/comparator.png)

![Bias block layout](doc/plots/bias.png)

![Unit array layout](doc/plots/unit_array.png)

The five planted faults were each caught in that run: a long OTA tail device (L = 10 for 1, in the schematic and the layout) slows the integrator's loop to a unity-gain frequency of 2.53 to 2.89 MHz and fails integrator_ugf, a bias cascode diode entered at the minimum length cuts the OTA's gain to a few and its loop to 0.27 to 0.28 MHz, which fails the same row, the overload rule counting to nine fails the predictor's testbench (284 failures), the unit array's metal4 window fails array_inl (0.0149 LSB), and the comparator's OA cross track drawn on past its last gate (about 1.3 fF more on OA than on OB) gives a systematic offset of 3.6 to 18 mV and fails comparator_systematic_offset.

The plot shows the whole converter at tt with the extracted blocks, from the 221-cycle record of the track bench at tt in the CI run above (track_error_lsb 0.57, plotted by tools/plot_track.py from that run's record): PRED acquires x = -27.7 LSB from reset, holds it, steps to -5 and follows a ramp of 0.1 LSB per cycle through zero. `make run` makes the same plot in build/track_tt.png.

![Whole converter at tt](doc/plots/track_tt.png)

doc/crossings.md holds the block benches at the crossings of the specification's ranges, from one run of `make crossings CROSSINGS_JOBS=7` on 2026-12-23, before the model and the logic's benches were added and before any block but the unit array was drawn (60 runs in 42 minutes, schematic blocks with the extracted array where signoff names it). It was not run again with the drawn blocks. Every row met its limit at every crossing. Two figures there stood out, and both are now traced (doc/design_review.rst, E1 and E4). The offset read 0.47 mV at ff, 1.62 V, 85 C against about 0.05 mV elsewhere, because the off LVT PMOS of each input gate, held off by only 0.12 V there, leaked 0.3 to 0.6 uA into VIN through the 1 kOhm source. Longer sampling gates and standard-Vt reference switches took that offset to 0.018 mV at mid-scale and 0.003 mV at code -31 (schematic gates with the extracted array, no mismatch, design notes), and the offset_codes bench now holds codes -31, 0 and +31 at 1.62 V at every corner. The common-mode unity-gain frequency of 164.7 MHz at ss with low resistors and capacitors, and 215 MHz at ss_cold itself, comes from a shelf in the loop gain a few dB above unity between 10 and 100 MHz, where the Ci switches' on-resistance at ss sets the output's common-mode load. The loop crosses unity once at every corner and crossing, and the stability bench now prints the gain at 10 kHz and the number of crossings, which two rows judge.

## Model

Records too long for the transistors run on a cycle model (model/rodvoiceadc_model.sv), a real-number SystemVerilog module around the predictor RTL, compiled by Verilator in the build (`make model`). Each cycle it integrates the charge that the input, the DAC code and the stabilizing unit move in phi2, from every bottom plate's capacitance to SP and SN in the extracted array under the sample's own seed. It leaks the state by the OTA's finite gain, clips it at the OTA's swing and decides against the comparator's offset, and an overload leaves the Ci residual. model/params.tcl takes these from short decks of the blocks at the same corner and sample: array .ac, OTA .op and .ac at each output level, an 81-decision comparator ramp, one Ci reset from each clip level and .noise. The model's noise is a seeded term sized from the .noise runs, so every SNDR figure is an estimate in its noise part, and it counts the whole phi2 output noise as kept in Ci, which overstates it.

The `model` bench runs the parameters and then 65,536 cycles of a -3 dBFS tone in each mode: 1022 Hz (bin 67) at 1 MHz for the narrowband rows and 1007 Hz (bin 33) at 2 MHz for the wideband row. model/spectrum.py measures SNDR over the band and the worst of H2 to H9 inside it, with a Hann window, and tests/test_spectrum.py tests it on tones with known answers. One run, parameters of both modes included, took about 16.5 s of one core in that CI run (24 runs in 6.6 CPU-minutes), and the Verilator record itself takes 0.06 s.

PSRR comes from the front end's supply gains in .ac, with each phase's switches held static, put through the model as a 1 kHz VDD ripple. The circuit has no mismatch there, so it is symmetric and the figure (134.7 to 135.5 dB at the corners' own supplies in the CI run below) is an optimistic bound that misses effects at the switching instants. The same bench at ff_hot with VDD at 1.62 V gives 67.8 dB (row psrr_low_supply), where the input gates' and DAC switches' off PMOS leak with only 0.12 V of gate drive. With the old input gates it gave 34.5 dB (design notes).

The `rails` bench (model/rails.tcl) holds the model's input at each rail, 32 LSB from mid-scale, for 1,100 cycles after reset, then ramps it back to 16 LSB inside at 0.5 LSB a cycle, in both modes with the model's noise on. PRED clamps at 31, so its mean over the last 1,000 cycles at a rail sits about 1 LSB short of the input by design, and the row rail_error holds it within 1.5 LSB. In the CI run below PRED's mean sat 1.02 to 1.08 LSB inside the rail at every corner and in both modes, the overload rule reset Ci 82 to 89 times in the 1,000 cycles, so the integrator never wound up, and PRED's mean was within 1.5 LSB of the ramp from its first cycle (0 cycles to recover). tests/test_rails.tcl tests the rail figures on synthetic records.

The `track` bench (measure/track.tcl) runs the whole converter once at each corner, wideband at 2 MHz with the predictor in d_cosim, and takes three sets of figures from that one record. RST_N is held for 20 cycles, PRED acquires x = -27.7 LSB, holds it, steps to -5 LSB at 0.69 LSB a cycle and follows a ramp of 0.1 LSB a cycle through zero, and the record runs 221 cycles. The track error compares PRED's 4-cycle mean with the input over the DC hold and the ramp. The model then runs from reset on the record's own VIN with the corner's parameters and its noise off, and measure/code_diff.tcl takes the largest difference of the signed codes over the 201 cycles from the release (model_agreement). One flipped decision is 2 LSB, so that figure sees only whole decisions. The state residual looks closer. OUTN - OUTP is read at each LATCH edge, and each cycle is replayed through the model's charge equation (the harness's +replay mode) from the transistors' own state, code and DOUT, so no error carries from one cycle to the next. The residual, transistors less model in LSB of input, leaves out overload cycles and states beyond half the OTA's clip level. The charge on the sampling capacitors lags VIN at the source by about 24 ns, and measure/track.tcl fits that lag together with a cubic of VIN (measure/residual.tcl), since a delay of the input is not an error of the transfer. The row state_residual holds its rms to 0.05 LSB: a white error of that size puts 0.0042 LSB rms into the 7 kHz band, 71.7 dB under a -3 dBFS tone, so alone it would still hold the 70 dB rows. In the CI run below the rms residual was 0.0123 LSB at tt, 0.0137 LSB at ss_cold and 0.0158 LSB at ff_hot, with fitted lags of 24.7, 21.6 and 24.7 ns. An earlier cut read 0.197 LSB at ss_cold: each change of PRED's sign moved every DAC unit in phi1, and the auto-zeroed OTA had not settled from that kick when phi1 ended. dac_switch now holds an unselected unit on VREFN in both phases, so a step of PRED moves one unit in phi1 (design notes). The cubic fit's curvature implies an H2 of -64.7 dBc and an H3 of -73.0 dBc at -3 dBFS at tt, -76.9 and -87.5 dBc at ss_cold, and -64.6 and -72.4 dBc at ff_hot. They are not read as harmonics of the converter. At tt the residual's mean in bins of 2.5 LSB of input lies within 0.007 LSB of zero everywhere, and the fit turns the +0.003 to +0.007 LSB of the cycles on the 0.69 LSB-a-cycle ramp from -27.7 to -5 LSB into curvature. A 3 ns error of the fitted lag gives 0.004 LSB there. The record does not pin the curvature down: its input sits at -27.7 LSB or moves between -27.7 and +5 LSB at two slopes, so the lag and the curvature trade against each other, and lags 1.6 ns apart moved the tt figure from -77 to -70 dBc on one record. The static transfer of the offset_codes bench is the firmer measure. There the front end departs from the model's charge equation by at most 7.8 uV (0.00033 LSB) at codes -16 and +16 at every corner, and an error of that size in the transfer is at most -96 dBc of a -3 dBFS tone, so the fitted curvature comes from the record's dynamics and not from the transfer. tests/test_track.tcl tests the code comparison, the LATCH reading and the replay on synthetic records whose states follow the charge equation exactly, with known offsets, lags and cubics added.

`make sweeps` runs the model's SNDR against input level in both modes at tt, ss_cold and ff_hot, outside CI, and writes doc/sweeps.md and doc/plots/sndr_vs_level.png. At tt, without mismatch, SNDR peaks at 86.3 dB (narrowband) and 84.8 dB (wideband) at -1 dBFS, and stays above 70 dB down to about -17 dBFS. At 0 dBFS the tone's peaks pass the predictor's clamp at 31 LSB and SNDR falls to 42 dB. `make model-plot` plots the narrowband spectrum of the sample with the lowest SNDR at ss_cold.

![Model SNDR against input level at tt](doc/plots/sndr_vs_level.png)

![Model output spectrum, narrowband, ss_cold sample 3](doc/plots/model_spectrum.png)

## Logic

The predictor has three checks of its own, each run once because no SPICE corner bears on them.

The testbench (benches/logic/predictor_tb.sv) closes the loop around the RTL with a real-number integrator (u = u + x - p - y in LSB, with an optional clip and the Ci reset on ovl), which drives dec at the end of each phi2. LCLK rises 28 ns later and falls 28 ns after that. A plain signed count in the testbench is compared with dout, pol, mag and ovl 0.1 ns after every LCLK and RST_N edge. The figure counts every mismatched output and every case that did not reach its coverage, and the seed is fixed.

| Case | Cycles | Coverage |
|---|---|---|
| clamp_high, clamp_low | 120 each | input at VREFP and VREFN, PRED held at +31 and -31 while DOUT keeps stepping, overloads at the rail |
| zero_crossing | 200 | every step out of zero and into zero, from each side |
| overload | 300 | decisions from a list of run lengths: ovl after exactly ten equal decisions and again after twenty, never after nine |
| reset_mid_run | 275 | RST_N asserted and released between edges with LCLK high and low |
| capture_timing | 2700 | decisions arriving at random times up to 10 ps before the capture edge with glitches ahead of it, one in eight after it, and both decisions at every code from -31 to +31 |

The reset test (benches/logic/reset_tb.sv) starts the predictor from power-up with every input unknown, asserts RST_N at 1 ns, runs four cycles in reset and 60 after release, and counts every output bit that is x or z, sampled each nanosecond.

`make flow` takes the predictor through the stock OpenROAD flow on sky130hd (flow/run_flow.tcl) in about 80 s on two cores. It repairs at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries. At 1.60 V the cold library is the slower one (23.79 ns against 24.12 ns of setup slack at 100 C). LCLK is constrained at 2 MHz with its update edge 26.93 ns after the capture edge, which is the shortest spacing simulated on clkgen (at ff, 1.62 V, 85 C). dec arrives 27.23 ns before the capture edge, and every output must reach the DAC switches 50 ns after the update edge. A 5% derate applies at both corners. flow/report.tcl reads the router's DRC report and runs OpenSTA on the routed netlist with its parasitics, one corner at a time, and tests/test_flow_report.tcl tests its parsing.

## CI time

CI may run on a machine with two cores and stops at 120 minutes, so the measure is a clean clone run pinned to two cores, `taskset -c 0,1 bash .ci/run`, with an empty HOME, and it must end within 80 minutes. The latest such run, of 6257554 on 2026-12-25 (started 06:36 UTC, with the specification's documents beside the clone and nothing else running on the machine), took 109.1 minutes (6,547 s) with 12,946 s of user CPU and exited 0. Its spec check of signoff/rodvoiceadc.toml took 107.2 minutes (6,429 s) and its planted faults 8 s, and it ended as the run of c5730d5 did: 42 of 43 rows met, SIGNOFF OPEN with comparator_resolves_10uv pending, and SIGNOFF PASS for the five block configurations. The commits after c5730d5 change only documents and signoff/pending, so both runs simulated the same netlists. The run of c5730d5 above took 102.8 minutes (6,171 s) with 12,151 s of user CPU; while it ran, only edits of the documents and one `duplicates` run were made on this machine. Its spec check took 100.6 minutes, its planted faults 13 s, and the five block configurations 2.5 minutes together (the comparator's offset samples 50 s of it). Both runs are over the 80 minutes. The figures in this README and the datasheet come from the run of c5730d5. Four of them came out slightly different in the run of 6257554, all still within their limits: power, state_residual, transfer_agreement and offset_codes (design notes, with the cause not traced).

report.json gives the time of each check but not of each bench, so the table takes each run's time from its folder (the run log's last write less its command file's), with one run on each core. In the run of 6257554 the spec check's runs add up to 213.7 minutes, against 200.6 minutes in the run of c5730d5 and 163.3 minutes in the run of 24d1033 with only the array drawn. The last group's run count for 6257554 is the number of its run folders; the table of c5730d5 gave 67 for the same group, and that count was not rechecked.

| Bench | Runs | CPU-minutes (6257554) | Longest run (6257554) | c5730d5 | 24d1033 |
|---|---|---|---|---|---|
| track | 3 | 84.2 | 30.2 min | 70.5 | 58.6 |
| offset | 24 | 49.6 | 2.5 min | 39.9 | 31.9 |
| offset_codes | 3 | 22.2 | 8.0 min | 24.3 | 20.4 |
| cm_startup | 3 | 17.5 | 6.0 min | 19.6 | 18.2 |
| settling | 3 | 10.7 | 3.9 min | 9.9 | 8.6 |
| model | 24 | 8.1 | 0.4 min | 7.5 | 6.5 |
| power | 1 | 5.8 | 5.8 min | 6.5 | 3.5 |
| power_narrow | 1 | 3.9 | 3.9 min | 6.1 | 3.6 |
| clkgen | 5 | 3.4 | 0.9 min | 4.7 | 3.3 |
| logic_cosim | 1 | 2.4 | 2.4 min | 4.2 | 2.5 |
| ci_reset | 3 | 1.9 | 0.7 min | 2.9 | 2.3 |
| flow | 1 | 1.9 | 1.9 min | 2.2 | 2.0 |
| rails, psrr, comparator, dac_sign, dac_inl, stability, input_switch, reset, logic | 43 | 2.2 | 0.3 min | 2.2 | 1.9 |

The rise is larger than the extraction explains. Side by side on one core each, the settling deck at tt took 194 s with the OTA, the CMFB and the bias block extracted and 190 s from their schematics (design notes), about 2%. In the run of c5730d5 settling took 15% more than in the run of 24d1033, and power, power_narrow and logic_cosim took 65 to 85% more. The runs of c5730d5 and 6257554 simulated the same netlists, and between them track took 19% more CPU time and offset 24% more, while power_narrow took 36% less and logic_cosim 43% less, so the machine's speed moves a bench's time by as much as the rise since 24d1033. The spec check's total stayed above 200 CPU-minutes in both, so the machine alone does not bring the run under 80 minutes, and no bench has been shortened since. The two-core CI misses its 80-minute limit and stands in signoff/pending. Each bench's time-out still exceeds its longest run in both runs.

## Sign-off

The project is judged by `signoff`, the sign-off tool of this machine, which runs every bench of signoff/rodvoiceadc.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's locked limits in signoff/rodvoiceadc.limits.toml. It also runs the configurations of the five drawn blocks (signoff/bias.toml, cmfb.toml, comparator.toml, ota.toml and unit_array.toml), which judge each drawn block on its own (DRC, LVS, extraction and its rows). Only a last line of SIGNOFF PASS is signed off. Every row that is not met is listed in signoff/pending with its figure and reason, and `make test` prints that list. Today it holds comparator_resolves_10uv on the extracted comparator and the project's own row ci_two_core_time (the two-core CI of 6257554 took 109.1 minutes, over the 80 it must end within), so signoff/rodvoiceadc.toml ends SIGNOFF OPEN with 42 of 43 rows met, and the five block configurations end SIGNOFF PASS.

## Use

The build needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), Magic, netgen, KLayout, Tcl 8.6 with tcllib, Python 3 with numpy, `signoff`, and the sky130A PDK under PDK_ROOT (default /opt/pdk).

    make test    # netlists, logic, model, unit tests, then signoff run on each configuration
    make run     # the whole converter at typical, and build/track_tt.png from its record

The Makefile takes /opt/pdk and /opt/orfs/flow when PDK_ROOT and FLOW_HOME are unset, and stops with a message naming the variable when either holds no kit or flow. The benches' measurement code (track error, wrdata records, code comparison, state residual, rail figures, DAC harmonics, and the ngspice settings that command benches write) is in measure/, and tools/ holds the generators, plots and install script.

Both `make run` and `.ci/run` install the Debian packages they use (tcllib, patch, python3-numpy, python3-matplotlib and the like) with tools/install_packages.sh, and `.ci/run` then calls `make test`. `make logic-bench-run` runs the predictor's testbench and reset test, and `make flow` routes the predictor. `make sweeps` and `make model-plot` run the model outside CI, as above. `make crossings` runs each block's benches (all but the whole-converter and logic ones) at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make layout-plot` renders doc/plots/unit_array.png from the built GDS.
