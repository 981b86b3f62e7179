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

where u is the integrator state, y the decision (+1 for DOUT = 1) and p the predictor. The integrator therefore only ever holds the difference between the input and the prediction plus the stabilizing LSB, about two LSBs of swing at any input. The predictor's mean is exact, and it dithers by one LSB around the input.

Phi1 (CLK high) auto-zeroes the OTA, fills sampling capacitor A from VIN and sets up the DAC's bottom plates. Phi2 (CLK low) closes Ci around the OTA and moves the charge of B's input and the DAC onto it. The two sampling capacitors are filled on alternate half-cycles, which turns the single-ended input into a balanced charge. Each one is split into halves tied to VREFP and VREFN, so the common mode comes from charge sharing with no VCM buffer. The comparator fires at the end of phi2. The logic clock LCLK captures the decision into DOUT at least 20 ns later, and its falling edge steps the counter from DOUT alone, so a slow decision can never reach the counter bits differently. After ten equal decisions in a row the overload rule resets Ci in the next phi1, which keeps a large input step from winding the integrator up.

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
| bias | xschem/bias.sch | cascode mirrors from IBIAS, SPEED doubles the OTA units, VOCM |
| ota | xschem/ota.sch | fully differential folded cascode, LVT NMOS input pair |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB, preset by RST |
| comparator | xschem/comparator.sch | StrongARM latch with an SR output, cleared by RST_N |
| clkgen | xschem/clkgen.sch | non-overlapping phases, early phases, LATCH, LCLK timed by poly resistors and MIM capacitors, CIRST |
| unit_array | xschem/unit_array.sch, layout/unit_array.tcl | 192 cap_mim_m3_1 units of 7 x 7 um, one instance each (schematic made by tools/gen_unit_array.tcl), drawn in Magic as a 12 x 16 common-centroid core with a dummy ring |
| dac_switch | xschem/dac_switch.sch | bottom-plate switch of one DAC bit, one signed input |
| input_switch | xschem/input_switch.sch | LVT transmission gates of one sampling capacitor |
| integrator | spice/integrator.spice | OTA, CMFB, auto-zero and Ci switches, Ci, Ci reset |
| frontend | spice/frontend.spice | input switches, array, DAC switches, integrator |
| rodvoiceadc_analog | spice/rodvoiceadc_analog.spice | the whole analog macro |
| predictor | rtl/predictor.sv | DOUT flip-flop, sign-magnitude counter, polarity, overload rule |

The predictor runs inside ngspice through d_cosim and Icarus (benches/include/predictor_cosim.spice), with bridges of explicit delay and kit sky130_fd_sc_hd buffers on its outputs. For the power bench it is synthesised by Yosys onto sky130_fd_sc_hd and simulated as the kit's transistor cells (benches/include/predictor_gates.spice).

## Results

The unit array is drawn in Magic and extracted with capacitance only, and every bench of signoff/rodvoiceadc.toml simulates that extracted array. The other blocks are simulated from their schematic netlists. The figures below come from `signoff run signoff/rodvoiceadc.toml` in one `.ci/run` on a clean clone on 2026-12-23 (started 10:11 UTC), at the typical (tt, 1.8 V, 27 C), slow-cold (ss, 1.62 V, -40 C) and fast-hot (ff, 1.98 V, 85 C) corners. The worst value over the corners is given, and rows with mismatch take 8 fixed-seed samples at each corner.

| Row | Limit | Worst | From | At |
|---|---|---|---|---|
| Predictor tracks DC and a slow ramp (track_error_lsb) | at most 1.5 LSB | 0.67 LSB | extracted array | ss_cold |
| Integrator settling to 0.1%, wideband | at most 200 ns | 149.1 ns | extracted array | ss_cold |
| Integrator phase margin, wideband | at least 60 deg | 82.4 deg | schematic | ss_cold |
| CMFB loop phase margin, wideband | at least 45 deg | 97.9 deg | schematic | ff_hot |
| Common-mode start-up from either rail | at most 10 cycles | 7 cycles | extracted array | ff_hot |
| Input-referred offset after auto-zero | at most 1.5 mV | 0.064 mV | extracted array | ff_hot, sample 7 |
| 6-bit DAC INL | at most 0.02 LSB | 0.0034 LSB | extracted array | ff_hot, sample 2 |
| Power, wideband, analog and logic gates | at most 0.7 mW | 0.431 mW | extracted array | tt |
| Comparator decision, 1 mV input | at most 3 ns | 0.82 ns | schematic | ss_cold |
| Non-overlap gap | at least 2 ns | 3.76 ns, and 2.98 ns at ff, 1.98 V, -40 C | schematic, on the extracted array | ff_hot |
| LATCH after P2E | at least 0.5 ns | 1.04 ns | schematic, on the extracted array | ff_hot |
| LCLK capture edge after the comparator fires | at least 20 ns | 28.5 ns | schematic, on the extracted array | ff_hot |
| LCLK update edge after the capture edge | at least 20 ns | 28.3 ns | schematic, on the extracted array | ff_hot |
| LCLK update edge ahead of the end of phi1 | at least 100 ns | 156.5 ns | schematic, on the extracted array | ss_cold |
| Ci left after one overload reset | at most 0.1 LSB | 0.013 LSB | extracted array | tt |
| Input switch on-resistance over VIN | at most 10 kOhm | 827 Ohm | schematic | ss_cold |

The drawn array has its own configuration, signoff/unit_array.toml, which runs DRC (KLayout's deck and Magic's rules), LVS with Magic and netgen, and the INL of the extracted array alone against the design target of 0.004 LSB (worst 0.0034 LSB, 8 samples at each corner). Its planted fault, a metal4 window that leaves a bottom-plate contact unshielded from the next unit's top plate, raises that INL to 0.0149 LSB.

![Unit array layout](doc/plots/unit_array.png)

SNDR, the worst harmonic, model agreement, PSRR, the logic's own bench and reset test, and the flow's slack are not measured yet, because the model, the logic benches and the flow are not built. signoff/pending lists them. doc/crossings.md holds the block benches at the crossings of the specification's ranges, from one run of `make crossings CROSSINGS_JOBS=7` on 2026-12-23 on this design (60 runs in 42 minutes, schematic blocks with the extracted array where signoff names it). Every row met its limit at every crossing. Two figures there stand out and were not traced: the offset bench reads 0.47 mV at ff, 1.62 V, 85 C in both samples, against about 0.05 mV at every other crossing, and its integrator state there falls by about 8 mV over the 8 judged cycles, which points at leakage from the OTA's gain at that crossing rather than at an offset; and the stability bench prints a common-mode unity-gain frequency of 164.7 MHz at ss with low resistors and capacitors, against 8 to 11 MHz elsewhere, with a phase margin of 127 degrees. No row judges either.

The plot shows the whole converter at tt with the extracted array, from the 217-cycle record of `signoff sim signoff/rodvoiceadc.toml track --corner tt` on 2026-12-23 (track_error_lsb 0.53): PRED acquires x = -27.7 LSB from reset, holds it, steps to -5 and follows a ramp of 0.1 LSB per cycle through zero. `make run` makes the same plot in build/track_tt.png.

![Whole converter at tt](doc/plots/track_tt.png)

The track bench (217 cycles of the whole converter with the predictor in d_cosim) runs at reltol 1e-3 with the KLU solver, which gave the same PRED codes as 1e-4 over 61 cycles (see the design notes). The `.ci/run` that made the figures above took 32 minutes (1937 s) on 8 cores, from the package step to the end of the unit array's run, and ended SIGNOFF OPEN for signoff/rodvoiceadc.toml and SIGNOFF PASS for signoff/unit_array.toml. Its critical path is the track bench: it starts about 7 minutes in, after the 24 offset runs, and took 22 to 23 minutes at each corner, about 6.2 to 6.4 s of wall time per simulated cycle. That is still a little over the 30 minutes that CI aims at. Two earlier clean-clone runs of the same circuits, with the 245-cycle record, took 44 minutes (track 30 to 32 minutes a corner) and about 55 minutes (with three crossing runs sharing the cores, when the record ran past its 40-minute time-out at ss_cold and ff_hot); the design notes say how the record was then shortened and where its time goes.

## Sign-off

The project is judged by `signoff`, the sign-off tool of this machine, which runs every bench of signoff/rodvoiceadc.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where matching matters, and holds each figure to the specification's locked limits in signoff/rodvoiceadc.limits.toml. It also runs signoff/unit_array.toml, which judges the drawn array as a block of its own (DRC, LVS, extraction and its INL row). Only a last line of SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: every row that is not met, and every part of the specification not yet built, is listed in signoff/pending with its figure or reason, and `make test` prints that list.

## Use

The build needs ngspice, xschem, Icarus Verilog, Yosys, Magic, netgen, KLayout, Tcl 8.6 with tcllib, `signoff`, and the sky130A PDK under PDK_ROOT (default /opt/pdk).

    make test    # netlists, logic, unit tests, then signoff run on each configuration
    make run     # the whole converter at typical, and build/track_tt.png from its record

Both `make run` and `.ci/run` install the Debian packages they use (tcllib, patch, python3-matplotlib and the like) with tools/install_packages.sh, and `.ci/run` then calls `make test`. `make crossings` runs each block's benches (all but the whole-converter and logic ones) at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make layout-plot` renders doc/plots/unit_array.png from the built GDS.
