* rodvoiceadc whole converter: acquisition from reset, DC hold, ramp through zero (wideband, logic in d_cosim)

* measure/track.tcl puts the corner, the cells and the SPICE levels ahead of
* this body, and sets tclk and record_cycles.
.param lsb = '(vrefp - vrefn) / 64'
.param vcm = '(vrefp + vrefn) / 2'

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}
Vspeed speed 0 {vdd}

* Cycle k has phi1 (CLK high) from k*T + T/4 to k*T + 3T/4. RST_N is held
* for 20 cycles and released in phi1 of cycle 20.
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {20*tclk + tclk/2} 0 {20*tclk + tclk/2 + 2n} {vdd})
Rrst rst_src rst_n 50

* VIN program in LSB: x = -27.7 from reset to cycle 76 (acquired by cycle 51),
* to -5 by cycle 109 at 0.69 LSB a cycle, held to cycle 115, then +0.1 LSB per
* cycle for 100 cycles through zero, and held at +5. Every breakpoint is on a
* cycle boundary, so the model's input interpolates it exactly. The record
* takes VIN at the source, ahead of the 1 kOhm, because the pin carries the
* sampling switches' kickback.
Vin vin 0 pwl(
+ 0 {vcm - 27.7*lsb}
+ {76*tclk} {vcm - 27.7*lsb}
+ {109*tclk} {vcm - 5*lsb}
+ {115*tclk} {vcm - 5*lsb}
+ {215*tclk} {vcm + 5*lsb} )
Rin vin vin_pin 1k

* PRED[5:0] = {pol, mag} on nets pred5 .. pred0
Xadc vin_pin vrefp vrefn ibias clk speed rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl dec lclk vdd 0
+ rodvoiceadc_analog

* the logic's input cells load DEC and LCLK as on the chip
Xbdec dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_2
Xblclk lclk 0 0 vdd vdd lclk_l sky130_fd_sc_hd__buf_2
Xlogic lclk_l dec_l rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl vdd 0 predictor_cosim

* The loop corrects offsets of a few mV, so the transient runs at reltol 1e-3
* with KLU, which is more than twice as fast as 1e-4. Device bypass cut the
* tt run by 30% and flipped one marginal decision in the ramp (design notes).
.option reltol=1e-3 klu bypass=1

.tran 10n {record_cycles*tclk}

* The record keeps every timepoint, because the integrator state is read at
* the LATCH edge, a few ns before phi1 starts to auto-zero the OTA.
.control
save vin vrefp vrefn pred5 pred4 pred3 pred2 pred1 pred0 dout ovl xadc.outp xadc.outn xadc.latch
run
set wr_singlescale
set wr_vecnames
wrdata track.dat v(vin) v(vrefp) v(vrefn) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout) v(ovl)
+ v(xadc.outp) v(xadc.outn) v(xadc.latch)
.endc
.end
