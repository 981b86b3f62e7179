* ci_reset: Ci charge left after one overload reset pulse, wideband

.include $ROOT/benches/include/frontend_clocked.spice
.include $ROOT/benches/include/predictor_gates.spice

* the predictor's gates load LCLK and DEC; their outputs are left open
Xlogic lclk dec rst_n nc_dout nc_pol nc_mag0 nc_mag1 nc_mag2 nc_mag3 nc_mag4 nc_ovl vdd 0 predictor_gates

* CLK starts high and falls at tclk/4. Two phi2 of overload precede the phi1
* from 875 ns, in which CIRST fires, and the record ends just after that
* phi1. One phi2 would leave 38 LSB of windup against 49 LSB at tt.
.param tclk = 500n
.param lsb_vd = '2*(vrefp - vrefn)/64'
.param t21 = '7*tclk/4 - 50n'
.param t12 = '9*tclk/4 - 50n'
.csparam t21 = {t21}
.csparam t12 = {t12}
.csparam lsb_vd = {lsb_vd}

* clock with real edges; RST_N stays high, since it would also short Ci
Vclk clk_src 0 pulse({vdd} 0 {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Vrst rst_src 0 {vdd}

* VIN at VREFN with code +31 and DOUT = 1 puts -64 LSB into the integrator each
* phi2, as a full-scale step does before the predictor catches up
Vin vin_src 0 {vrefn}
.param dx_level = {vdd}
.param pol_level = 0
.param mag0_level = {vdd}
.param magh_level = {vdd}

* OVL rises in the second phi2, so only the phi1 after it sees CIRST
Vovl ovl_src 0 pwl(0 0 {3*tclk/2} 0 {3*tclk/2 + 2n} {vdd})

* Ci starts wound up from rail to rail on each side, and two overload cycles
* then settle it where the OTA and the summing nodes clip at this corner.
.ic v(xfe.xint.xloop.cibp) = {vdd} v(xfe.xint.xloop.ciap) = 0
.ic v(xfe.xint.xloop.cibn) = 0 v(xfe.xint.xloop.cian) = {vdd}

* KLU only, since device bypass changed the windup from 49 to 71 LSB
.option klu

* No step cap, since the windup and the residual are read on flat plates
.tran {tclk} {9*tclk/4 + 10n}

.control
save p1e cirst vdd xfe.xint.xloop.ciap xfe.xint.xloop.cibp xfe.xint.xloop.cian xfe.xint.xloop.cibn
run
let half = 0.5*mean(v(vdd))
let vci = v(xfe.xint.xloop.cibp) - v(xfe.xint.xloop.ciap) - v(xfe.xint.xloop.cibn) + v(xfe.xint.xloop.cian)

meas tran cirst_rise when v(cirst)=half rise=1 from=$&t21
meas tran cirst_fall when v(cirst)=half fall=1 from=$&t21
meas tran p1e_fall when v(p1e)=half fall=1 from=$&t12

* windup just before the pulse, charge left at the end of that phi1
let t_windup = cirst_rise - 1n
meas tran windup find vci at=$&t_windup
meas tran residual find vci at=$&p1e_fall

let windup_lsb = abs(windup)/lsb_vd
let residual_lsb = abs(residual)/lsb_vd
let cirst_width = (cirst_fall - cirst_rise)*1e9
echo "ci_windup_lsb = $&windup_lsb"
echo "ci_residual_lsb = $&residual_lsb"
echo "cirst_width_ns = $&cirst_width"
.endc
.end
