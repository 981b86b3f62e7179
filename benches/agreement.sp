* rodvoiceadc agreement: whole converter, narrowband, -3 dBFS 1 kHz sine from the release of RST_N (logic in d_cosim)

* tools/agreement.tcl puts the corner, the cells and the SPICE levels ahead of
* this body, and sets tclk, reset_cycles, record_cycles, amplitude_lsb and signal_hz.
.param lsb = '(vrefp - vrefn) / 64'
.param vcm = '(vrefp + vrefn) / 2'
.param trelease = '(reset_cycles + 0.5) * tclk'
.param tend = '(reset_cycles + record_cycles) * tclk'

* supplies and references, narrowband
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}
Vspeed speed 0 0

* clock and reset with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vdd})
Rrst rst_src rst_n 50

* The sine holds mid-scale until RST_N is released and then rises from its
* mid-scale crossing. The record takes VIN at the source, ahead of the
* 1 kOhm, because the pin carries the sampling switches' kickback.
Vin vin 0 sin({vcm} {amplitude_lsb*lsb} {signal_hz} {trelease} 0 0)
Rin vin vin_pin 1k

* PRED[5:0] = {pol, mag} on nets pred5 .. pred0
Xadc vin_pin vrefp vrefn ibias clk speed rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl dec lclk vdd 0
+ rodvoiceadc_analog

* the logic's input cells load DEC and LCLK as on the chip
Xbdec dec 0 0 vdd vdd dec_l sky130_fd_sc_hd__buf_2
Xblclk lclk 0 0 vdd vdd lclk_l sky130_fd_sc_hd__buf_2
Xlogic lclk_l dec_l rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl vdd 0 predictor_cosim

* solver settings of the track bench
.option reltol=1e-3 klu

.tran 10n {tend}

.control
save vin pred5 pred4 pred3 pred2 pred1 pred0 dout
run
linearize
set wr_singlescale
set wr_vecnames
wrdata agreement.dat v(vin) v(pred5) v(pred4) v(pred3) v(pred2) v(pred1) v(pred0) v(dout)
.endc
.end
