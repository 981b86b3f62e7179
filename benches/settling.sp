* integrator settling after a one-LSB DAC step, front end and clock generator, wideband

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/frontend.spice

* CLK rises at k*tclk + tclk/4, so phi2 of cycle k runs from k*tclk + 3*tclk/4
.param tclk = 500n
.param vcm = '(vrefp + vrefn) / 2'
.param trel = '4*tclk + tclk/2'
.param tstep = '8*tclk + tclk/4 + 100n'
.param tback = 'tstep - tclk'
.csparam tstep = {tstep}
.csparam tback = {tback}

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}
Vspeed speed 0 {vdd}

* clock and reset with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
Rrst rst_src rst_n 50

* Two cases, each held so that the state stays put until MAG0 drops for
* cycle 8 alone, early in its phi1, and that phi2 integrates one LSB.
* Mid-scale: VIN at VCM, code -1 (pol = 1, mag = 1) and DOUT held at 1,
* which cancels the stabilizing unit, so the step is -1 LSB.
* Signal peak: VIN 22 LSB up, near the -3 dBFS peak of 22.6 LSB, code 23
* and DOUT held at 0, so the step to code 22 is +1 LSB. Here B's halves take
* a net 22 LSB of charge through the 1 kOhm source and the gates in phi2,
* which cancels at mid-scale.
.param vin_lsb = 0
.param pol_level = 1
.param dout_level = 1
.param mag1_level = 0
.param mag2_level = 0
.param mag3_level = 0
.param mag4_level = 0

Vin vin_src 0 {vcm + vin_lsb*(vrefp - vrefn)/64}
Rin vin_src vin 1k

Vdx dx_src 0 {dout_level*vdd}
Xbdx dx_src 0 0 vdd vdd dx sky130_fd_sc_hd__buf_2
Xidx dx 0 0 vdd vdd dxb sky130_fd_sc_hd__inv_2
Vpol pol_src 0 {pol_level*vdd}
Xbpol pol_src 0 0 vdd vdd pol sky130_fd_sc_hd__buf_2
Xipol pol 0 0 vdd vdd polb sky130_fd_sc_hd__inv_2
Vmag0 mag0_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 2n} 0 {tstep + tclk} 0 {tstep + tclk + 2n} {vdd})
Xbmag0 mag0_src 0 0 vdd vdd mag0 sky130_fd_sc_hd__buf_2

* magnitude bits 1 to 4
Vmag1 mag1_src 0 {mag1_level*vdd}
Xbmag1 mag1_src 0 0 vdd vdd mag1 sky130_fd_sc_hd__buf_2
Vmag2 mag2_src 0 {mag2_level*vdd}
Xbmag2 mag2_src 0 0 vdd vdd mag2 sky130_fd_sc_hd__buf_2
Vmag3 mag3_src 0 {mag3_level*vdd}
Xbmag3 mag3_src 0 0 vdd vdd mag3 sky130_fd_sc_hd__buf_2
Vmag4 mag4_src 0 {mag4_level*vdd}
Xbmag4 mag4_src 0 0 vdd vdd mag4 sky130_fd_sc_hd__buf_2

Xclk clk rst_n 0 p1 p1b p1e p1eb p2 p2b p2e p2eb latch lclk cirst cirstb rst rstb vdd 0 clkgen
Xfe vin vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb
+ pol polb dx dxb mag0 mag1 mag2 mag3 mag4 ibias speed vdd 0 frontend
Xcmp outn outp latch rstb dec decb vdd 0 comparator

* estimated wire loads of the macro
Cwp2 p2 0 60f
Cwdec dec 0 10f

* KLU moved the settling times at tt by 0.003 ns (mid-scale) and 0.045 ns
* (peak), under the 0.1 ns they are quoted to, and took 226 s against 277 s
* (wall time, side by side on one machine).
.option klu
.tran 0.5n {9*tclk + 175n} 0 0.5n

.control
* the mid-scale case first, then the peak case
foreach peak 0 1
  if $peak = 1
    alterparam vin_lsb = 22
    alterparam pol_level = 0
    alterparam dout_level = 0
    alterparam mag1_level = 1
    alterparam mag2_level = 1
    alterparam mag4_level = 1
    reset
  end
  save vdd outp outn p2 p2e
  run
  let vd = v(outp) - v(outn)
  let half = 0.5*mean(v(vdd))

  * clock generator edges around the step (cycles 7 and 8)
  meas tran p2e_fall_prev when v(p2e)=half fall=1 from=$&tback
  meas tran p2_rise when v(p2)=half rise=1 from=$&tstep
  meas tran p2e_fall when v(p2e)=half fall=1 from=$&p2_rise

  * state 2 ns before P2E falls, before and after the step
  let t_prev = p2e_fall_prev - 2e-9
  let t_end = p2e_fall - 2e-9
  meas tran vprev find vd at=$&t_prev
  meas tran vend find vd at=$&t_end

  * One LSB of charge on each side moves vd by 2*(VREFP - VREFN)/64 with
  * Cs/Ci = 1, about 46.8 mV. The band is 0.1% of the step that vd made.
  let step_v = vend - vprev
  let band = 1e-3*abs(step_v)
  let err = abs(vd - vend)
  meas tran t_settled when err=band fall=last from=$&p2_rise to=$&t_end
  let settle_ns = (t_settled - p2_rise)*1e9
  let step_mv = abs(step_v)*1e3

  * each run makes a plot of its own, so the figure is kept as text
  if $peak = 0
    echo "settle_mid_ns = $&settle_ns"
    echo "step_mid_mv = $&step_mv"
    set settle_mid = "$&settle_ns"
  else
    echo "settle_peak_ns = $&settle_ns"
    echo "step_peak_mv = $&step_mv"
    set settle_peak = "$&settle_ns"
  end
end
let settle_mid = $settle_mid
let settle_peak = $settle_peak
let settle_ns = settle_mid
if settle_peak > settle_mid
  let settle_ns = settle_peak
end
echo "settle_ns = $&settle_ns"
.endc
.end
