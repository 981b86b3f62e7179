* rodvoiceadc front end offset at a signed code with VIN at that code, narrowband

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice

* The code comes from the command as .param code
.param tclk = 1u
.param vcm = '(vrefp + vrefn) / 2'
.param lsb = '(vrefp - vrefn) / 64'
.param trel = '4*tclk + tclk/2'
.param mag = {abs(code)}
.param bit0 = {mag - 2*floor(mag/2)}
.param bit1 = {floor(mag/2) - 2*floor(mag/4)}
.param bit2 = {floor(mag/4) - 2*floor(mag/8)}
.param bit3 = {floor(mag/8) - 2*floor(mag/16)}
.param bit4 = {floor(mag/16)}
.param negative = {code < 0 ? 1 : 0}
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

* static code levels, tied to the rails as in the offset bench
Vpol pol 0 {negative*vdd}
Vpolb polb 0 {(1 - negative)*vdd}
Vmag0 mag0 0 {bit0*vdd}
Vmag1 mag1 0 {bit1*vdd}
Vmag2 mag2 0 {bit2*vdd}
Vmag3 mag3 0 {bit3*vdd}
Vmag4 mag4 0 {bit4*vdd}

Vin vin_src 0 {vcm + code*lsb}
Rin vin_src vin 1k

Xclk clk rst_n 0 p1 p1b p1e p1eb p2 p2b p2e p2eb latch lclk cirst cirstb rst rstb vdd 0 clkgen
Xfe vin vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb
+ pol polb dx dxb mag0 mag1 mag2 mag3 mag4 ibias 0 vdd 0 frontend
Xcmp outn outp latch rstb dec decb vdd 0 comparator

* KLU without device bypass, which moved the +31 figure by 10 uV. trtol = 14
* (default 7), as in the offset bench, moved the offsets at ff, 1.62 V, 85 C
* by at most 0.7 uV (code -31) and the transfer figure from 58.25 to 58.42 uV.
.option klu trtol=14
* The record ends 60 ns after the last state sample (cycle 15); the
* figures came out the same to every printed digit as with a 16 us
* record (offset bench, tt, two samples).
.tran 10n {15.3*tclk}

.control
save outp outn vrefp vrefn
run
rusage all

* integrator state 10 ns before phi2 ends, cycles 7 to 15, as in the offset bench
let t7 = 7*tclk + tclk/4 - 10e-9
meas tran vrp avg v(vrefp) from=0 to=$&tclk
meas tran vrn avg v(vrefn) from=0 to=$&tclk
let lsb_mv = (vrp - vrn) / 64 * 1e3

* The state is OUTN - OUTP, which rises for a positive input. Each pair of
* cycles averages the stabilizing unit away, so the mean step a cycle is
* k*e, and e is positive where the front end sees more than the code.
let state = v(outn) - v(outp)
foreach cycle 7 8 9 10 11 12 13 14 15
  let at_cycle = t7 + ($cycle - 7)*tclk
  meas tran s{$cycle} find state at=$&at_cycle
  let value = s{$cycle}
  echo "state{$cycle}_v = $&value"
end
let k = (abs(s8 - s7) + abs(s9 - s8)) / 2
let drift = (s15 - s7) / 8
let offset = drift / k * lsb_mv
echo "drift_v = $&drift"
echo "step_v = $&k"
echo "offset_mv = $&offset"
echo "lsb_mv = $&lsb_mv"
.endc
.end
