* rodvoiceadc front end offset after auto-zero: code 0, stabilizing unit alternating, narrowband

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice

.param tclk = 1u
.param vcm = '(vrefp + vrefn) / 2'
.param trel = '4*tclk + tclk/2'
.csparam tclk = {tclk}

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}

Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
Rrst rst_src rst_n 50

* The stabilizing unit alternates, changing early in each phi1 as the logic would.
Vdx dx_src 0 pulse(0 {vdd} {tclk/4 + 100n} 2n 2n {tclk - 2n} {2*tclk})
Xbdx dx_src 0 0 vdd vdd dx sky130_fd_sc_hd__buf_2
Xidx dx 0 0 vdd vdd dxb sky130_fd_sc_hd__inv_2

Vin vin_src 0 {vcm}
Rin vin_src vin 1k

Xclk clk rst_n 0 p1 p1b p1e p1eb p2 p2b p2e p2eb latch lclk cirst cirstb rst rstb vdd 0 clkgen
* code 0: pol = 0, every magnitude bit off
Xfe vin vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb
+ 0 vdd dx dxb 0 0 0 0 0 ibias 0 vdd 0 frontend
Xcmp outn outp latch rstb dec decb vdd 0 comparator

* KLU cuts the run by about 40% and moves the figure by 0.01 uV. Device
* bypass is left out, since it moved the figure by up to 1.9 uV. The charges'
* truncation error sets the step, and trtol = 14 (default 7) took a fifth of
* the iterations away and moved the figure by at most 0.27 uV over the eight
* ff_hot samples and 0.07 uV at tt, under the 1 uV it is quoted to; trtol = 30
* moved it by 3.3 uV.
.option klu trtol=14
* The record ends 60 ns after the last state sample (cycle 15); the
* figures came out the same to every printed digit as with a 16 us
* record (offset bench, tt, two samples).
.tran 10n {15.3*tclk}

.control
save outp outn vrefp vrefn
run

* integrator state 10 ns before phi2 ends (CLK rises tclk/4 into a cycle), cycles 7 to 15
let vd = v(outp) - v(outn)
let t7 = 7*tclk + tclk/4 - 10e-9
let t8 = t7 + tclk
let t9 = t7 + 2*tclk
let t15 = t7 + 8*tclk
meas tran v7 find vd at=$&t7
meas tran v8 find vd at=$&t8
meas tran v9 find vd at=$&t9
meas tran v15 find vd at=$&t15
meas tran vrp avg v(vrefp) from=0 to=$&tclk
meas tran vrn avg v(vrefn) from=0 to=$&tclk

* Each cycle moves the state by k*(e - y) with y alternating, so one step
* pair averages to k, and eight cycles leave 8*k*e.
let k = (abs(v8 - v7) + abs(v9 - v8)) / 2
let e_lsb = (v15 - v7) / (8 * k)
let lsb_mv = (vrp - vrn) / 64 * 1e3
let offset_abs = abs(e_lsb) * lsb_mv
let k_mv = k * 1e3
echo "step_mv = $&k_mv"
echo "offset_mv = $&offset_abs"
.endc
.end
