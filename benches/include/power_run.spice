* Power run of the whole converter, logic as synthesised kit gates: the deck sets tclk and speed

.param lsb = '(vrefp - vrefn) / 64'
.param vcm = '(vrefp + vrefn) / 2'
.param trel = '20*tclk + tclk/2'
.param tend = 'trel + 30*tclk'
.csparam trel = {trel}
.csparam tend = {tend}

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vspeed speed 0 {speed*vdd}
* the bias current is drawn from VDD, so it counts in the VDD figure
Ibias vdd ibias {ibias}

Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
Rrst rst_src rst_n 50

* acquisition toward x = -27.7 keeps the DAC and the logic busy
Vin vin_src 0 {vcm - 27.7*lsb}
Rin vin_src vin 1k

Xadc vin vrefp vrefn ibias clk speed rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl dec lclk vdd 0
+ rodvoiceadc_analog
Xlogic lclk dec rst_n dout pred5 pred0 pred1 pred2 pred3 pred4 ovl vdd 0 predictor_gates

* Averages over 30 cycles need no tighter tolerance than this.
.option reltol=1e-3 klu

.tran 10n {tend}

.control
save vdd vrefp vrefn i(Vdd) i(Vrefp) i(Vrefn) pred5 pred4 pred3 pred2 pred1 pred0
run

* averages over the 30 cycles after the release of RST_N
meas tran idd avg i(Vdd) from=$&trel to=$&tend
meas tran irefp avg i(Vrefp) from=$&trel to=$&tend
meas tran irefn avg i(Vrefn) from=$&trel to=$&tend
meas tran vddv avg v(vdd) from=$&trel to=$&tend
meas tran vrefpv avg v(vrefp) from=$&trel to=$&tend
meas tran vrefnv avg v(vrefn) from=$&trel to=$&tend

let pdd = -idd * vddv
let prefp = -irefp * vrefpv
let prefn = -irefn * vrefnv
let ptotal = (pdd + prefp + prefn) * 1e3
let vdd_mw = pdd * 1e3
let refp_uw = prefp * 1e6
echo "vdd_mw = $&vdd_mw"
echo "refp_uw = $&refp_uw"
echo "power_mw = $&ptotal"
.endc
