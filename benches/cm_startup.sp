* common-mode start-up from each rail through reset, front end and clock generator, wideband

.include $ROOT/benches/include/frontend_clocked.spice

* CLK rises at k*tclk + tclk/4, and phi2 of cycle k ends at (k+1)*tclk + tclk/4.
* The common mode needs RST_N held for 10 us, so RST_N is released in phi1 of
* cycle 20, the first phi1 after that, as in the whole-converter benches.
* The 12 cycles after the release put the final value two cycles past the
* 10-cycle limit, and the record ends with the phi2 of the last sample. From
* sample 11 to sample 15 the common mode moved by at most 0.049 mV at the
* three corners, and no sample before sample 11 lay within 0.089 mV of the
* 1 mV band, so the counts are those of a 16-cycle record (read from the
* 16-cycle records of the two-core CI run of 077fc54).
.param tclk = 500n
.param vcm = '(vrefp + vrefn) / 2'
.param trel = '20*tclk + tclk/2'
.param ncycles = 12
.param tstop = 'trel + (ncycles - 0.25)*tclk'
.param vstart = 0
.csparam tclk = {tclk}
.csparam trel = {trel}
.csparam ncycles = {ncycles}
.csparam tstop = {tstop}
.csparam vdd_level = {vdd}

* clock and reset with real edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2 - 2n} {tclk})
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})
Vin vin_src 0 {vcm}

* Code -1 with DOUT held at 1 cancels the stabilizing unit, so the
* differential state stays near zero while the common mode settles.
.param dx_level = {vdd}
.param pol_level = {vdd}
.param mag0_level = {vdd}
.param magh_level = 0
Vovl ovl_src 0 0

* KLU only, since device bypass moved the common mode by 0.6 mV
.option klu

* OTA outputs, CMFB control and CMFB capacitor plates at one rail
.ic v(outp)={vstart} v(outn)={vstart} v(xfe.xint.cmfb)={vstart}
+ v(xfe.xint.xloop.xcmfb.rpt)={vstart} v(xfe.xint.xloop.xcmfb.rpb)={vstart}
+ v(xfe.xint.xloop.xcmfb.rnt)={vstart} v(xfe.xint.xloop.xcmfb.rnb)={vstart}

.control
save outp outn

foreach high 1 0
  if $high = 1
    set rail = vdd
    alterparam vstart = $&vdd_level
  else
    set rail = vss
    alterparam vstart = 0
  end
  reset
  * No step cap, since every sample sits in the slow end of a phi2
  tran $&tclk $&tstop

  * Common mode 5 ns before each phi2 ends. Sample k is taken k + 0.75
  * cycles after the release, so a last sample outside 1 mV of the final
  * value at k counts as k + 2 cycles.
  let cm = (v(outp) + v(outn))/2
  let samples = vector(ncycles)
  let k = 0
  while k < ncycles
    let tk = trel + k*tclk + 0.75*tclk - 5n
    meas tran cm_k find cm at=$&tk
    let samples[k] = cm_k
    let k = k + 1
  end
  let final = samples[ncycles - 1]
  let count = 1
  let k = ncycles - 1
  while k ge 0
    if abs(samples[k] - final) > 1e-3
      let count = k + 2
      break
    end
    let k = k - 1
  end
  let final_mv = final*1e3
  let first_mv = samples[0]*1e3
  echo "cm_start_{$rail}_cycles = $&count"
  echo "cm_final_{$rail}_mv = $&final_mv"
  echo "cm_first_{$rail}_mv = $&first_mv"
end
.endc
.end
