* integrator loop stability (phi2 configuration), wideband

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vspeed speed 0 {vdd}

* switches held in the phi2 configuration, reset released
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0
Vlatch latch 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vcirst cirst 0 0
Vcirstb cirstb 0 {vdd}

* summing-node load lumped: Cs and the DAC, 96 units per side
Vbot bot 0 {(vrefp+vrefn)/2}
XCsp sp bot sky130_fd_pr__cap_mim_m3_1 W=68.2 L=68.2 MF=1 m=1
XCsn sn bot sky130_fd_pr__cap_mim_m3_1 W=68.2 L=68.2 MF=1 m=1
XCup sp dac sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCun sn dac sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
Vdac dac_src 0 {vrefn}
Rdac dac_src dac 1k

* Loop probes (Tian's method): a series source and a shunt current at the
* OTA inputs (differential loop) and at the CMFB control (common-mode loop).
* They carry no DC, so the operating point is that of the closed loops.
Vdp inm sp 0 ac 0
Idp 0 inm 0 ac 0
Vdn inp sn 0 ac 0
Idn 0 inp 0 ac 0
Vcm cmfbi cmfbo 0 ac 0
Icm 0 cmfbi 0 ac 0

* In the phi2 configuration the summing nodes have no DC path, so a 1 GH
* choke per side stands in for the auto-zero switch at DC only. Likewise the
* CMFB control: at DC the refresh keeps the sense caps at VOCM - VBN, so a
* choke ties the control to that level.
Lazp outp azp 1G
Razp azp sp 1
Lazn outn azn 1G
Razn azn sn 1
Bcmdc cmdc 0 V=(v(outp)+v(outn))/2 - v(xint.vocm) + v(xint.vbn)
Lcmdc cmfbo cmdcl 1G
Rcmdc cmdcl cmdc 1

Xint sp sn outp outn inm inp cmfbo cmfbi p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb ibias speed
+ vdd 0 integrator_loop

* output load: the comparator (xschem/comparator.sch)
Xcmp outn outp latch rstb dec decb vdd 0 comparator

.include $ROOT/spice/integrator.spice

.control
* differential loop: antisymmetric injection, P half read
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 20 10k 1g
let dvx = v(inm)
let dvi = i(vdp)
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 20 10k 1g
let dix = v(inm)
let dii = i(vdp)
alter idp acmag=0
alter idn acmag=0

* common-mode loop
alter vcm acmag=1
ac dec 20 10k 1g
let cvx = v(cmfbi)
let cvi = i(vcm)
alter vcm acmag=0
alter icm acmag=1
ac dec 20 10k 1g
let cix = v(cmfbi)
let cii = i(vcm)
alter icm acmag=0

* T = -1/(1 - 1/(2(Iv Vi - Vv Ii) + Vv + Ii)), v: voltage run, i: current run
setplot ac1
let dvx2 = ac2.dix
let dii2 = ac2.dii
let tdm = -1/(1 - 1/(2*(dvi*dvx2 - dvx*dii2) + dvx + dii2))
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
meas ac dm_ugf when dm_db=0 fall=1
meas ac dm_phase find dm_ph when dm_db=0 fall=1
let pm_deg = 180 + dm_phase
let dm_ugf_mhz = dm_ugf/1e6
echo "pm_deg = $&pm_deg"
echo "dm_ugf_mhz = $&dm_ugf_mhz"
* low-frequency gain, and every unity crossing of the sweep
meas ac dm_gain_10k_db find dm_db at=10e3
let above = dm_db gt 0
let dm_unity_crossings = 0
let k = 1
while k < length(above)
  if above[k] ne above[k - 1]
    let dm_unity_crossings = dm_unity_crossings + 1
  end
  let k = k + 1
end
echo "dm_unity_crossings = $&dm_unity_crossings"
setplot ac3
let cvx2 = ac4.cix
let cii2 = ac4.cii
let tcm = -1/(1 - 1/(2*(cvi*cvx2 - cvx*cii2) + cvx + cii2))
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
* At ss and 1.62 V the Ci switches make the output load resistive above a few
* MHz, and the gain levels off just above unity there. The one crossing is then
* near 200 MHz, so the count below shows that the margin is read at the only one.
meas ac cm_ugf when cm_db=0 fall=1
meas ac cm_phase find cm_ph when cm_db=0 fall=1
let cm_pm_deg = 180 + cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
meas ac cm_gain_10k_db find cm_db at=10e3
let above = cm_db gt 0
let cm_unity_crossings = 0
let k = 1
while k < length(above)
  if above[k] ne above[k - 1]
    let cm_unity_crossings = cm_unity_crossings + 1
  end
  let k = k + 1
end
echo "cm_unity_crossings = $&cm_unity_crossings"

.endc
.end
