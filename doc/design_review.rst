Design review of the rodvoiceadc plan
======================================

The plan was reviewed before any circuit was designed, by reviewers who had only the specification, the plan and the locked limits, and who worked concrete cases through it with cycle-level loop calculations and the kit's model cards. A second reading of the plan and the specification added S1 and S2, found without simulation. Each row names the test or run that covers it, and says plainly where a planned test was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Released from reset into x = 27 LSB the linear loop winds u up to about 350 LSB while the OTA swings 13 to 30 LSB, so acquisition depends on the clip level, and at VREFP an offset winds the integrator into the rail.
     - high
     - Overload rule in the count control. After 10 equal decisions in a row, ovl closes the Ci reset switch in the next phi1 (during LCLK and its 10 ns late copy).
     - track bench (acquisition from reset to x = -27.7). Logic testbench cases overload (ovl after exactly ten equal decisions and again after twenty, never after nine), clamp_high and clamp_low (input at the rails). The model runs the predictor RTL itself, overload rule included. The rails bench runs the plan's 1,000 model cycles at each rail followed by a ramp (see E3).
   * - R2
     - The 0.02 LSB INL row does not protect the -73 dBc harmonic row. A 0.52 fF error on the 8-unit bit meets INL (0.011 LSB) and still gives an in-band third harmonic of -70 dBc.
     - high
     - The drawn array is designed to 0.004 LSB INL, with grounded metal between summing-node wiring and other groups' bottom plates and identical crossings on every unit.
     - dac_inl prints each bit's ratio error on the drawn and extracted array, and array_inl holds it to 0.004 LSB. The model takes every bottom plate's capacitance from the extracted array under each sample's seed, and the rows sndr and worst_harmonic judge it. The planted coupling on one bit was not built: the layout fault opens a shield window and is aimed at array_inl, and the circuit fault on the bias cascode, which cuts the OTA's gain, is aimed at the stability bench's row integrator_ugf (design notes).
   * - R3
     - With PRED[5] = 1 meaning negative and DOUT = 1 meaning up, a dac_switch wired alike for both gives poles at radius 1.41 and a rail-to-rail oscillation.
     - high
     - dac_switch has one signed input. The magnitude units take pol, the stabilizing unit takes the inverted DOUT (plus side), and the minus side takes the complements.
     - dac_sign bench at tt (DOUT = 1 against pol = 0, mag = 1), then track_typical.
   * - R4
     - A causal 4-cycle mean lags a fast ramp by 2.5 cycles, so the planned ramp left no margin (1.51 LSB ideal), and a DC hold near VREFP lost 0.5 to 1 LSB to the clamp.
     - high
     - Ramp of 0.1 LSB per cycle through zero, mean compared with the input 2.5 cycles earlier, DC hold at x = -27.7.
     - Known-answer tests of the tracking measurement (tests/test_track_error.tcl), track at three corners.
   * - R5
     - Model agreement sat at its 2 LSB limit once model noise or a ringing acquisition was allowed.
     - medium
     - Agreement run with model noise off and a sine starting at its mid-scale crossing on reset release, with the corner's clip level and comparator offset.
     - The separate agreement run was replaced by the whole-converter run of the track bench at tt, ss_cold and ff_hot (see E2 and E5): the model runs with its noise off on the record's own VIN, so the start phase of a sine no longer enters. tests/test_track.tcl tests the code comparison and the replay on synthetic records.
   * - R6
     - A late decision could reach the magnitude flip-flops differently and split the count, and gate-delay gaps shrink by 2.7 from ss_cold to ff_hot.
     - medium
     - DOUT is captured once on the LCLK rising edge at least 20 ns after the comparator fires, and the counter updates from DOUT alone on the falling edge. clkgen times these edges with poly resistors and MIM capacitors.
     - clkgen bench (capture delay, update spacing, gaps) and comparator bench at three corners. Logic testbench case capture_timing: decisions at random times before the capture edge, with glitches, at every code and both decisions.
   * - R7
     - The switched-capacitor CMFB started from a corner-dependent state and RST_N did not preset it, so the integrator could clip for about 30 cycles.
     - medium
     - RST_N presets the CMFB capacitors. Whole-converter benches hold RST_N for 20 cycles.
     - cm_startup bench (clkgen and the real front end) prints the common-mode start-up from each rail, rows at three corners and the crossings in doc/crossings.md.
   * - R8
     - Bit weights read from w and l carry no mismatch, because the kit draws MIM mismatch inside ngspice.
     - medium
     - The model takes each bit's charge from a simulation of the array under the sample's own seed.
     - dac_inl runs 8 mismatch samples per corner. The model bench prints msb_weight_ff for each sample, and signoff rejects a row whose samples all print the same value. The 8 samples at tt gave 3415.8 to 3416.7 fF (sigma 0.32 fF), against about 0.40 fF expected for 32 units of 7 x 7 um at the kit's 0.47% over the square root of the area.
   * - R9
     - The CPU budget left out the planted faults and underestimated model runs.
     - medium
     - Faults are aimed at short benches, and the first whole-converter run records its seconds per cycle.
     - README records the seconds per cycle of the whole-converter run, the seconds of one model run, the CPU minutes of each bench and the time of the whole CI run on two cores (see E5).
   * - R10
     - At VREFP DOUT is 1 every cycle while PRED holds 31, so a decimator integrating DOUT drifts.
     - low
     - DOUT is the comparator decision and the decimator takes PRED.
     - Logic testbench cases clamp_high and clamp_low: PRED holds +31 and -31 while DOUT keeps stepping.
   * - S1
     - Logic edges had a minimum delay and no maximum. With gate-delay timing at 2 MHz and ss_cold the polarity could change in phi2, moving the 30 unselected units per side while Ci integrates (about 30 LSB of error), and no wideband row at the slow corner would see it.
     - high
     - LCLK edges are timed by RC, and the falling (update) edge has a maximum: at least 100 ns before P1E falls at 2 MHz at every corner. The track bench runs wideband (SPEED = 1, 2 MHz) at all three corners.
     - clkgen bench (update_margin_ns) and track at three corners.
   * - S2
     - The capture and update edges had no minimum spacing, so a 1 ns LCLK pulse at ff_hot could let counter bits capture wrong values while a 50% clock constraint in the flow still showed large slack.
     - medium
     - clkgen holds LCLK high for at least 20 ns at every corner, and the flow is to be constrained with the shortest spacing simulated at each corner.
     - clkgen bench (update_spacing_ns). The flow's constraint places the LCLK update edge 26.93 ns after the capture edge, the shortest spacing simulated (at ff, 1.62 V, 85 C), and the flow rows hold setup and hold slack at its slow and fast corners.

Review of the first cut
-----------------------

The first cut met every built row at the three sign-off corners on schematics. A review of it simulated or computed the cases below from the landed design. Each row gives the failing case, the fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The clkgen bench loaded the phases with lumped 1 pF and 0.5 pF. At 1.98 V the gates are fastest when cold, and at ff, -40 C the gap was 1.76 ns on that bench and 1.61 ns on the real front end (row: 2 ns). LATCH rose 0.25 to 0.34 ns before P2E had fallen, so the comparator's kickback could reach Ci.
     - high
     - The eight fast-edge devices of the two delay chains went from L = 0.8 to 1.5 um, which gives 2.98 ns at ff, -40 C, 1.98 V. LATCH now comes from a NOR of X2 and the P2E output net itself, through two long-channel inverters, so it rises 0.84 ns (ff, -40 C) to 1.88 ns (ss_cold) after the switch gates have fallen.
     - clkgen bench on the real front end, comparator and logic gates: rows clock_gap, clock_gap_fast (ff_hot at -40 C and 85 C) and latch_lag at every corner. Crossings in doc/crossings.md.
   * - D2
     - At ss_cold one CIRST pulse took a wound-up Ci only from 1.296 V to 0.122 V differential, leaving about 2.6 LSB, because near 1 V on the plate only the 2 um PMOS conducted, close to its threshold.
     - medium
     - The reset gates grew to W = 16 um NMOS and 48 um PMOS (nf = 8), and CIRST widened to 37.6 ns at ss_cold (RLCD L = 16). One pulse now leaves 0.010 to 0.013 LSB of a 49 to 69 LSB windup at the three corners, against 19.6 LSB with the old gates on the same bench.
     - ci_reset bench, row ci_residual at every corner, and at the crossings in doc/crossings.md.
   * - D3
     - The schematic array missed the 0.004 LSB design target at sample 5 (0.0056 LSB at tt). The loop equations with its bit weights gave a worst harmonic of -76.0 dBc against the -73 dBc row, 3 dB of margin before any routing error.
     - high
     - The unit grew from 4 to 7 um (the design notes give the estimate for each sample at both sizes). The OTA's currents and input pair were doubled for the larger load. The array is drawn in Magic with shielded summing-node wiring.
     - array_inl row of the drawn array's own configuration (extracted array, 8 samples at every corner) and the dac_inl row of the converter, which simulates the extracted array. Layout fault unit_array_open_contact_window fails array_inl.
   * - D4
     - The common-mode start-up transient ran from ideal pulse phases on a lumped summing-node load.
     - medium
     - benches/cm_startup.sp runs clkgen, the real front end and the comparator from each rail, with RST_N held for 20 cycles as in the whole-converter benches. The transient is gone from the stability bench, which keeps its loop-gain runs.
     - cm_startup bench, rows cm_startup_from_vdd and cm_startup_from_vss at every corner.
   * - D5
     - The track bench runs at reltol 1e-3 while the configuration sets 1e-4, with no comparison, and prints "XSPICE time is behind vtime".
     - low
     - No change. PRED was equal in all 61 cycles of an 81-cycle piece at tt at both tolerances, and the message marks a lag of at most 18 ps on the LCLK update edge.
     - One run outside CI, recorded in the design notes.
   * - D6
     - On a fresh machine `make run` stopped at the plot with "No module named 'matplotlib'", since only .ci/run installed packages.
     - low
     - tools/install_packages.sh installs the Debian packages (python3-matplotlib among them), and both .ci/run and `make run` call it.
     - .ci/run on a clean clone.

Review of the signed-off design
-------------------------------

A review of the signed-off design ran the benches at the edges of the specification's ranges and timed CI on two cores. Each row gives the finding, the fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ff, 1.62 V, 85 C the input gates leaked 0.3 to 0.6 uA into VIN through the 1 kOhm source, so the offset read 0.443 mV at mid-scale and 0.757 mV at code -31, and moved with the supply by about 11 mV/V. The off LVT PMOS of each sampling half had its gate at VDD and its source at VREFP, held off by 0.12 V.
     - medium
     - Longer sampling gates (NMOS L = 0.3 um, PMOS L = 0.7 um, both LVT) and standard-Vt devices for the reference switches of the input half (design notes).
     - offset_codes bench, row offset_codes at every corner with VDD at 1.62 V (codes -31, 0 and +31 with VIN at the code), row input_switch_ron at every corner, and row psrr_low_supply (stretch) at ff_hot with VDD at 1.62 V.
   * - E2
     - The agreement row compared codes, and one flipped decision is 2 LSB, so it sat at its limit and could not see an error at the scale of the harmonic rows (a -73 dBc harmonic at -3 dBFS is about 0.005 LSB).
     - medium
     - The whole-converter run reads the integrator state at each LATCH edge and replays each cycle through the model from the transistors' own state, code and DOUT. The offset bench reads the front end's step at five codes against the model's charge equation, and the settling bench adds a case at the signal's peak.
     - track bench at every corner (figures residual_mean_lsb, residual_rms_lsb and the cubic fit), row state_residual at every corner. Its first miss at ss_cold came from the DAC: a change of PRED's sign moved every unselected unit in phi1 and disturbed the auto-zero, and dac_switch now holds unselected units on VREFN in both phases (design notes). offset_codes bench and row transfer_agreement. Row integrator_settling takes the worse of the mid-scale and peak cases, and the peak case is the worse at tt and ff_hot (181.7 and 169.1 ns against 140.2 and 134.9 ns at mid-scale in the CI run of 24d1033).
   * - E3
     - No run held VIN at a rail, though the datasheet says that a rail input cannot wind the integrator up.
     - low
     - The rails bench runs the model for 1,000 cycles at each rail and then a ramp back inside, in both modes.
     - rails bench at every corner, rows rail_error and rail_recovery. The transistor offset at codes -31 and +31 comes from the offset_codes bench (E1). tests/test_rails.tcl tests the rail figures on synthetic records.
   * - E4
     - At ss with low resistors and capacitors the stability bench printed a common-mode unity-gain frequency of 164.7 MHz, against 8 to 11 MHz elsewhere, and it checked only the first falling crossing.
     - low
     - The bench prints each loop's gain at 10 kHz and its number of unity crossings. The design notes explain the 164.7 MHz crossing.
     - stability bench at every corner, rows cm_loop_gain (at least 20 dB at 10 kHz) and cm_unity_crossing (exactly one). The passive crossings run from a configuration of their own outside CI (design notes).
   * - E5
     - `.ci/run` pinned to two cores took 163 minutes, over CI's 120.
     - high
     - One whole-converter run a corner instead of two, device bypass in that run, KLU and a looser truncation tolerance (trtol 14) in the offset decks, block records as long as their figures need, planted faults aimed at short benches, and time-outs at least twice each bench's run time.
     - The clean-clone `taskset -c 0,1 bash .ci/run` recorded in the README, with the CPU minutes of each bench. It took 82.5 minutes with SIGNOFF PASS for both configurations. A first round took 117.1 minutes; the planted faults on the OTA were then aimed at the stability bench's row integrator_ugf, the offset decks went to trtol 14 and end after their last sample, settling and the logic co-simulation took KLU, cm_startup reads 12 cycles after the release, and the offset_codes rows start first (design notes).
   * - E6
     - The README said PRED dithers by one LSB, but at some DC levels it strays 1.66 LSB; tracking rows gave 0.57 LSB undefined.
     - low
     - README and datasheet now say so and define the measure.
     - No test; document text only.
