* clkgen: phase gaps, LATCH and logic clock timing on the front end, comparator and logic, wideband

.include $ROOT/benches/include/frontend_clocked.spice
.include $ROOT/benches/include/predictor_gates.spice

* the predictor's gates load LCLK and DEC; their outputs are left open
Xlogic lclk dec rst_n nc_dout nc_pol nc_mag0 nc_mag1 nc_mag2 nc_mag3 nc_mag4 nc_ovl vdd 0 predictor_gates

* CLK rises at k*tclk + tclk/4. Cycle 1, the first after RST_N, is measured:
* phi1 from 625 ns, phi2 from 875 ns. Cycle 2 moved no figure by more than 0.011 ns.
.param tclk = 500n
.param vcm = '(vrefp + vrefn) / 2'
.param trel = 'tclk/2'
.param t21 = 'tclk + tclk/4 - 50n'
.param t12 = 'tclk + 3*tclk/4 - 50n'
.csparam t21 = {t21}
.csparam t12 = {t12}

* clock and reset with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
Vin vin_src 0 {vcm}

* code -1 with DOUT held at 1, so the state stays put
.param dx_level = {vdd}
.param pol_level = {vdd}
.param mag0_level = {vdd}
.param magh_level = 0

* overload held, so CIRST fires in every phi1
Vovl ovl_src 0 {vdd}

* KLU only. Device bypass moved the comparator's decision on its near-zero
* input by 0.03 ns.
.option klu

* No step cap, since the edges set the step
.tran {tclk} {2*tclk - 50n}

.control
save p1 p1b p1e p1eb p2 p2b p2e p2eb latch lclk cirst vdd xcmp.oa xcmp.ob
run
let half = 0.5*mean(v(vdd))
let split = abs(v(xcmp.oa) - v(xcmp.ob))

* end of phi2, then end of phi1
meas tran p2_fall when v(p2)=half fall=1 from=$&t21
meas tran p2b_rise when v(p2b)=half rise=1 from=$&t21
meas tran p2e_fall when v(p2e)=half fall=1 from=$&t21
meas tran p2eb_rise when v(p2eb)=half rise=1 from=$&t21
meas tran latch_rise when v(latch)=half rise=1 from=$&t21
meas tran p1_rise when v(p1)=half rise=1 from=$&t21
meas tran p1b_fall when v(p1b)=half fall=1 from=$&t21
meas tran p1e_rise when v(p1e)=half rise=1 from=$&t21
meas tran decided when split=half rise=1 from=$&t21
meas tran lclk_rise when v(lclk)=half rise=1 from=$&t21
meas tran lclk_fall when v(lclk)=half fall=1 from=$&t21
meas tran cirst_rise when v(cirst)=half rise=1 from=$&t21
meas tran cirst_fall when v(cirst)=half fall=1 from=$&t21
meas tran p1e_fall when v(p1e)=half fall=1 from=$&t12
meas tran p1eb_rise when v(p1eb)=half rise=1 from=$&t12
meas tran p1_fall when v(p1)=half fall=1 from=$&t12
meas tran p1b_rise when v(p1b)=half rise=1 from=$&t12
meas tran p2_rise when v(p2)=half rise=1 from=$&t12
meas tran p2b_fall when v(p2b)=half fall=1 from=$&t12

let gap_a = (min(p1_rise, p1b_fall) - max(p2_fall, p2b_rise))*1e9
let gap_b = (min(p2_rise, p2b_fall) - max(p1_fall, p1b_rise))*1e9
let gap = min(gap_a, gap_b)
let capture = (lclk_rise - latch_rise)*1e9
let spacing = (lclk_fall - lclk_rise)*1e9
let margin = (p1e_fall - lclk_fall)*1e9
let early1 = (min(p1_fall, p1b_rise) - max(p1e_fall, p1eb_rise))*1e9
let early2 = (min(p2_fall, p2b_rise) - max(p2e_fall, p2eb_rise))*1e9
let early = min(early1, early2)
let latch_lag = (latch_rise - max(p2e_fall, p2eb_rise))*1e9
let cirst_width = (cirst_fall - cirst_rise)*1e9
let lead = (min(min(p1_rise, p1b_fall), p1e_rise) - decided)*1e9
let e_skew = (p1e_rise - p1_rise)*1e9
echo "gap_phi2_phi1_ns = $&gap_a"
echo "gap_phi1_phi2_ns = $&gap_b"
echo "gap_ns = $&gap"
echo "capture_delay_ns = $&capture"
echo "update_spacing_ns = $&spacing"
echo "update_margin_ns = $&margin"
echo "early_ns = $&early"
echo "latch_lag_ns = $&latch_lag"
echo "cirst_width_ns = $&cirst_width"
echo "decision_lead_ns = $&lead"
echo "early_rise_skew_ns = $&e_skew"
.endc
.end
