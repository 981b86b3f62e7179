# rodvoiceadc datasheet

rodvoiceadc is a predictive oversampling ADC macro for a voiceband telephony codec, on SKY130 with 1.8 V devices only. It converts a single-ended input between VREFN and VREFP into a one-bit delta code and a 6-bit sign-magnitude predictor state every clock cycle. A decimation filter that takes PRED is not part of the macro. The loop follows the ISSCC 1987 paper "An Oversampling ADC Macrocell with Rail-to-Rail Input Voltage Capability" (Yukawa et al., NEC): an up/down counter predicts the input, a balanced switched-capacitor integrator accumulates the input minus the prediction and one stabilizing LSB, and a StrongARM comparator decides which way the counter steps.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | in | 0 to 1.5 V (VREFN to VREFP), from a 1 kOhm source |
| VREFP, VREFN | in | 1.5 V and 0 V |
| IBIAS | in | 10 uA sunk into the bias block |
| CLK | in | 1 MHz (SPEED = 0) or 2 MHz (SPEED = 1), 50% duty |
| SPEED | in | static, 0 selects narrowband (300 to 3400 Hz), 1 wideband (50 to 7000 Hz) with twice the integrator bias |
| RST_N | in | low resets the predictor, shorts Ci, clears the comparator latch and presets the CMFB |
| DOUT | out | comparator decision, 1 = up |
| PRED[5:0] | out | predictor state, PRED[5] = 1 is negative, PRED[4:0] the magnitude |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VREFP - VREFN | | 1.5 | | V |
| IBIAS | | 10 | | uA |
| CLK, narrowband | | 1 | | MHz |
| CLK, wideband | | 2 | | MHz |
| RST_N low after power-up | 10 | | | us |

One LSB is (VREFP - VREFN)/64, 23.4 mV. The input x is counted from mid-scale in LSB, so -3 dBFS is a sine of 22.6 LSB (0.53 V) amplitude. RST_N must be held for at least 10 us, because the output common mode settles through the VOCM divider with a time constant of about 1 us (20 cycles at 2 MHz, as in every whole-converter bench).

## Operation

In LSB units, cycle n computes

    u[n] = u[n-1] + x[n] - p[n] - y[n-1]
    y[n] = sign(u[n])                 (DOUT = 1 for y = +1)
    p[n+1] = clamp(p[n] + y[n], -31, +31)

so the predictor p follows x with first-order shaped error, and its mean is exact. A decimator must take PRED, since DOUT keeps stepping while PRED holds at +31 or -31. After ten equal decisions in a row the predictor asserts its overload output, which resets Ci in the next phi1, so a large step or a rail input cannot wind the integrator up.

## Performance

Every figure below is the worst over the three sign-off corners: typical (tt, 1.8 V, 27 C), slow-cold (ss, 1.62 V, -40 C, high resistors and capacitors) and fast-hot (ff, 1.98 V, 85 C, low resistors and capacitors). Rows with mismatch take 8 fixed-seed samples at each corner. The source says what was simulated. "Model" is the real-number model with its parameters from block simulations of the same corner and sample. "Extracted blocks" is a transistor simulation with the unit array, the OTA, the CMFB, the comparator and the bias block as drawn and extracted (capacitance only), and the clock generator, the DAC switches, the input switches and the integrator's switches from their schematics. "Extracted array" is the drawn array alone, and "schematic" a block from its schematic netlist. "RTL" and "routed" are the predictor's own checks. Run [CI] is `signoff run` of signoff/rodvoiceadc.toml and the five drawn blocks' configurations in `.ci/run` on a clean clone of commit c5730d5 pinned to two cores on 2026-12-24 (started 10:29 UTC), and every figure without another run named comes from it.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| SNDR, -3 dBFS 1022 Hz, narrowband 300 to 3400 Hz (sndr) | at least 70 dB | 78.96 dB | ss_cold, sample 3 | model, extracted blocks, noise estimated from .noise |
| Worst harmonic, H2 to H9 in the band (worst_harmonic) | at most -73 dBc | -81.27 dBc | ss_cold, sample 3 | model, extracted blocks |
| Narrowband SNDR, stretch (sndr_stretch) | at least 74 dB | 78.96 dB | ss_cold, sample 3 | model, extracted blocks, noise estimated from .noise |
| SNDR, -3 dBFS 1007 Hz, wideband 50 to 7000 Hz, project row (sndr_wide) | at least 70 dB | 77.95 dB | ss_cold, sample 2 | model, extracted blocks, noise estimated from .noise |
| PSRR, 1 kHz VDD ripple, stretch (psrr_stretch) | at least 60 dB | 135.2 dB | ss_cold | model with supply gains from .ac of the front end, no mismatch |
| PSRR at ff, 85 C, 1.62 V, stretch, project row (psrr_low_supply) | at least 60 dB | 67.8 dB | ff_hot at 1.62 V | model with supply gains from .ac of the front end, no mismatch |
| Model against transistors, largest code difference over 201 cycles (model_agreement) | at most 2 LSB | 2 LSB | every corner | model and extracted blocks, whole converter |
| State residual against the model, rms, project row (state_residual) | at most 0.05 LSB | 0.0151 LSB; 0.0120 at ss_cold and 0.0121 at ff_hot | tt | model and extracted blocks, whole converter |
| Static transfer against the model's charge equation, 1.62 V, project row (transfer_agreement) | at most 94 uV | 59.9 uV | ff_hot at 1.62 V, code +31 | model and extracted blocks |
| 6-bit DAC INL (dac_inl) | at most 0.02 LSB | 0.0034 LSB | ff_hot, sample 2 | extracted array |
| Input-referred offset after auto-zero (offset) | at most 1.5 mV | 0.118 mV | ss_cold, sample 5 | extracted blocks |
| Offset at codes -31, 0 and +31, VIN at the code, 1.62 V, project row (offset_codes) | at most 1.5 mV | 0.077 mV | ff_hot at 1.62 V | extracted blocks |
| Integrator settling to 0.1%, one-LSB step at mid-scale and at the signal peak, wideband (integrator_settling) | at most 200 ns | 182.8 ns | tt, peak case | extracted blocks |
| Integrator phase margin, wideband (integrator_pm) | at least 60 deg | 81.1 deg | ss_cold | extracted blocks |
| Integrator loop unity-gain frequency, wideband, project row (integrator_ugf) | at least 5.5 MHz | 12.2 MHz | ss_cold | extracted blocks |
| CMFB loop phase margin, wideband (cm_loop_pm) | at least 45 deg | 97.1 deg | ff_hot | extracted blocks |
| CMFB loop gain at 10 kHz, project row (cm_loop_gain) | at least 20 dB | 32.1 dB | ss_cold | extracted blocks |
| CMFB loop unity crossings, project row (cm_unity_crossing) | exactly 1 | 1 | every corner | extracted blocks |
| Tracking, tt alone: PRED's 4-cycle mean against the input 2.5 cycles earlier, DC at x = -27.7 LSB and a ramp of 0.1 LSB a cycle (track_typical) | at most 1.5 LSB | 0.57 LSB | tt | extracted blocks, whole converter |
| Tracking: PRED's 4-cycle mean against the input 2.5 cycles earlier, DC at x = -27.7 LSB and a ramp of 0.1 LSB a cycle (track) | at most 1.5 LSB | 0.57 LSB | tt | extracted blocks, whole converter |
| Power, wideband, analog and logic (power) | at most 0.7 mW | 0.428 mW | tt | extracted blocks, whole converter, logic as kit gates |
| Power, narrowband, analog and logic, project row (power_narrowband) | at most 0.35 mW | 0.236 mW | tt | extracted blocks, whole converter, logic as kit gates |
| Common-mode start-up from VDD and from VSS (cm_startup_from_vdd, cm_startup_from_vss) | at most 10 cycles | 7 cycles | ff_hot | extracted blocks |
| Input switch on-resistance over VIN (input_switch_ron) | at most 10 kOhm | 1608 Ohm | ss_cold | schematic |
| Comparator decision, 1 mV input (comparator_decision) | at most 3 ns | 1.53 ns | ss_cold | extracted comparator |
| Comparator resolves 10 uV (comparator_resolves_10uv) | at least 1 | 0, missed, in signoff/pending | every corner | extracted comparator |
| Non-overlap gap (clock_gap, clock_gap_fast) | at least 2 ns | 3.78 ns, and 3.00 ns at ff, 1.98 V, -40 C | ff_hot | clkgen schematic, extracted blocks |
| LATCH after P2E (latch_lag) | at least 0.5 ns | 1.05 ns | ff_hot | clkgen schematic, extracted blocks |
| LCLK capture after the comparator fires (capture_delay) | at least 20 ns | 28.1 ns | ff_hot | clkgen schematic, extracted blocks |
| LCLK update after capture (update_spacing) | at least 20 ns | 28.4 ns | ff_hot | clkgen schematic, extracted blocks |
| LCLK update ahead of the end of phi1, wideband (update_margin) | at least 100 ns | 156.5 ns | ss_cold | clkgen schematic, extracted blocks |
| Ci left after one overload reset (ci_residual) | at most 0.1 LSB | 0.014 LSB | ff_hot | extracted blocks |
| DAC sign of DOUT against pol (dac_sign) | at least 1 | 1 | tt | extracted array, DAC switch schematics |
| PRED's mean error with VIN at a rail, 1,000 cycles, project row (rail_error) | at most 1.5 LSB | 1.08 LSB | tt | model |
| Cycles to recover from a rail, project row (rail_recovery) | at most 10 cycles | 0 | every corner | model |
| Predictor in d_cosim and as kit gates against a reference count (logic_cosim, logic_gates) | 0 cycles in error | 0 | tt | RTL in d_cosim, kit gates |
| Predictor testbench (logic_bench) | 0 failures | 0 | once | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | once | RTL, Icarus |
| Routing violations (flow_drc) | 0 | 0 | once | routed, stock OpenROAD flow |
| Setup slack, 5% derate (flow_setup_slow, flow_setup_fast) | at least 0 ns | 23.79 ns slow, 26.05 ns fast | slow and fast libraries | routed |
| Hold slack, 5% derate (flow_hold_slow, flow_hold_fast) | at least 0 ns | 0.89 ns slow, 0.27 ns fast | slow and fast libraries | routed |
| DAC INL of the drawn array alone, design target (array_inl) | at most 0.004 LSB | 0.0034 LSB | ff_hot, sample 2 | extracted array |
| OTA: integrator loop phase margin (ota_pm) and unity-gain frequency (ota_ugf) | at least 60 deg, at least 5.5 MHz | 81.1 deg, 12.2 MHz | ss_cold | extracted blocks, signoff/ota.toml |
| CMFB: common-mode loop phase margin (cmfb_cm_pm) and gain at 10 kHz (cmfb_cm_gain) | at least 45 deg, at least 20 dB | 97.1 deg, 32.1 dB | ff_hot, ss_cold | extracted blocks, signoff/cmfb.toml |
| Comparator offset over 8 samples, design target (comparator_offset) | at most 40 mV | 21.1 mV | ff_hot, sample 3 | extracted comparator |
| Comparator offset without mismatch (comparator_systematic_offset) | at most 0.3 mV | 0.0 mV (0.1 mV steps) | every corner | extracted comparator |
| Comparator decision, 1 mV, on the block alone (comparator_decision in signoff/comparator.toml) | at most 3 ns | 1.54 ns | ss_cold | extracted comparator |
| Bias block VOCM / VDD (bias_vocm_ratio) | 0.51 to 0.53 | 0.520 | every corner | extracted bias block |

The model's noise is a seeded random term sized from .noise runs of the input switches with their capacitors and of the integrator in each phase, because ngspice's devices are silent in transient and it has no periodic noise analysis. Every SNDR figure above is therefore an estimate in its noise part. The estimate counts the whole phi2 output noise as kept in Ci, which overstates it. The PSRR figure comes from a circuit without mismatch, whose supply gains are nearly symmetric, and from .ac with the switches held static, so it is an optimistic bound.

## Figure of merit

For the narrowband mode, SNDR + 10 log10(3400 Hz / P) = 78.96 dB + 71.59 dB = 150.6 dB. SNDR is the worst over corners and samples from the model (ss_cold, sample 3), and P is the narrowband power at tt, 0.236 mW, from the whole converter on transistors with the extracted blocks and the logic as kit gates, both from run [CI]. The noise part of the SNDR is an estimate from .noise.

## Characteristics

SNDR against input level, from `make sweeps` on 2026-12-23 (model at tt without mismatch, doc/sweeps.md holds every level and corner). SNDR peaks at 86.3 dB narrowband and 84.8 dB wideband at -1 dBFS and falls below 70 dB under about -17 dBFS. The noise floor is the model's noise estimate. At 0 dBFS the tone's peaks pass the predictor's clamp at 31 LSB and SNDR falls to 42 dB, so the usable range ends just under full scale.

![Model SNDR against input level at tt](plots/sndr_vs_level.png)

The model's narrowband spectrum at the worst corner, from `make model-plot` on 2026-12-23, before the input gates changed (ss_cold, the sample with the lowest SNDR of 8, sample 3, 78.4 dB and -81.0 dBc). The third harmonic is the largest in the band, which is what the bit errors of an odd sign-magnitude DAC give, though its causes were not separated. Above the band the first-order shaped quantization noise rises toward the clock.

![Model output spectrum, narrowband, ss_cold sample 3](plots/model_spectrum.png)

The whole converter on transistors at tt with the extracted blocks and the predictor in d_cosim, from the track bench's 221-cycle record at tt in run [CI] (track_error_lsb 0.57, wideband). PRED acquires x = -27.7 LSB from reset, holds it, steps to -5 LSB and follows a ramp of 0.1 LSB per cycle through zero.

![Whole converter at tt](plots/track_tt.png)

The drawn blocks, as Magic writes them. The unit array holds 192 cap_mim_m3_1 units of 7 x 7 um in a 12 x 16 common-centroid core with a dummy ring, with grounded metal between the summing-node wiring and the bottom plates. The OTA's input pair is a common-centroid quad between dummies, and its other pairs are interdigitated rows with dummies at the ends. The CMFB's four MIM units lie in one mirrored row between dummy units, and the comparator's input pair is a cross-quad with a mirrored latch and shielded drain and cross tracks. The bias block's divider is 25 equal poly segments between dummies.

![Unit array layout](plots/unit_array.png)

![OTA layout](plots/ota.png)

![CMFB layout](plots/cmfb.png)

![Comparator layout](plots/comparator.png)

![Bias block layout](plots/bias.png)

## Limits of this data

The clock generator, the DAC switches, the input switches and the integrator's switches and Ci are simulated from schematics, and the nets between blocks carry estimated wire loads. The five drawn blocks are extracted with capacitance only, without wire resistance. The extracted comparator misses the 10 uV resolution row, since its threshold without mismatch lies 6 to 18 uV off zero (signoff/pending). Noise figures are estimates from .noise, as above. The code comparison against the model sits at its 2 LSB limit at every corner, one flipped decision, so it sees only whole decisions. The state residual compares the two at the scale of a few hundredths of an LSB. It reads 0.012 to 0.015 LSB rms. An earlier cut left about 0.85 LSB in Ci for one cycle at each change of PRED's sign at ss_cold, because every DAC unit moved in phi1; unselected units now rest on VREFN (the design notes give the cause and the fix). The front end's static transfer near the rails departs from the model's charge equation by up to 59.9 uV at ff, 1.62 V, 85 C, which is not modelled. The model has no settling error within a phase, and its PSRR misses effects at the switching instants. The figures at the crossings of supply and temperature (doc/crossings.md) were run before the model, the new input gates, the new DAC gate and the drawn blocks were added and do not include them.
