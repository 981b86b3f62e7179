* psrr: supply gains of the front end in each phase's switch configuration, .ac at 1 kHz

* Two copies of the front end (input switches, unit array, DAC switches and
* integrator, as in spice/frontend.spice) hold the phi1 and the phi2
* configuration. Every switch control is tied to VDD or to ground, so its
* high level carries the ripple as the clock generator's would. For each
* phase it prints the gain from VDD to every bottom plate, to SP - SN and to
* the differential output OUTN - OUTP (supply_PHASE_NET, real part, V/V).
* The code is held at 0 with DOUT = 0, narrowband.

Vdd vdd 0 {vdd} AC 1
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vin vin_src 0 {(vrefp + vrefn)/2}
Rin vin_src vin 1k

.subckt psrr_frontend vin vrefp vrefn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss ibias
+ ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx sp sn
Xina vin ah al p1 p1b p2 p2b vrefp vrefn vdd vss input_switch
Xinb vin bh bl p2 p2b p1 p1b vrefp vrefn vdd vss input_switch
Xarray sp sn ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx vss unit_array

* pol = 0, magnitude 0, DOUT = 0 (DXB high)
Xdp0 dp0 vss vss p2 vrefp vrefn vdd vss dac_switch
Xdp1 dp1 vss vss p2 vrefp vrefn vdd vss dac_switch
Xdp2 dp2 vss vss p2 vrefp vrefn vdd vss dac_switch
Xdp3 dp3 vss vss p2 vrefp vrefn vdd vss dac_switch
Xdp4 dp4 vss vss p2 vrefp vrefn vdd vss dac_switch
Xdn0 dn0 vdd vss p2 vrefp vrefn vdd vss dac_switch
Xdn1 dn1 vdd vss p2 vrefp vrefn vdd vss dac_switch
Xdn2 dn2 vdd vss p2 vrefp vrefn vdd vss dac_switch
Xdn3 dn3 vdd vss p2 vrefp vrefn vdd vss dac_switch
Xdn4 dn4 vdd vss p2 vrefp vrefn vdd vss dac_switch
Xdpx dpx vdd vdd p2 vrefp vrefn vdd vss dac_switch
Xdnx dnx vss vdd p2 vrefp vrefn vdd vss dac_switch

Xint sp sn outp outn sp sn cmfb cmfb p1 p1b p1e p1eb p2 p2b p2e p2eb vss vdd vss vdd ibias vss
+ vdd vss integrator_loop

* In phi2 the summing nodes have no DC path, and the switched-capacitor CMFB
* has none in either phase, so chokes give them their DC levels, as in the
* stability bench. At 1 kHz they are open.
Lazp outp azp 1G
Razp azp sp 1
Lazn outn azn 1G
Razn azn sn 1
Bcm cm vss V = (v(outp) + v(outn))/2 - v(xint.vocm) + v(xint.vbn)
Lcm cmfb cml 1G
Rcm cml cm 1
.ends psrr_frontend

Ibias1 vdd ibias1 {ibias}
Ibias2 vdd ibias2 {ibias}
Xphi1 vin vrefp vrefn outp1 outn1 vdd 0 vdd 0 0 vdd 0 vdd vdd 0 ibias1
+ ah1 al1 bh1 bl1 dp01 dp11 dp21 dp31 dp41 dpx1 dn01 dn11 dn21 dn31 dn41 dnx1 sp1 sn1 psrr_frontend
Xphi2 vin vrefp vrefn outp2 outn2 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 ibias2
+ ah2 al2 bh2 bl2 dp02 dp12 dp22 dp32 dp42 dpx2 dn02 dn12 dn22 dn32 dn42 dnx2 sp2 sn2 psrr_frontend

.include $ROOT/spice/integrator.spice

.control
set num_threads=1
ac lin 1 1e3 1e3
foreach phase 1 2
  foreach net ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx
    let gain = real(v({$net}{$phase}))
    echo "supply_phi{$phase}_{$net} = $&gain"
  end
  let gain = real(v(sp{$phase}) - v(sn{$phase}))
  echo "supply_phi{$phase}_summing = $&gain"
  let gain = real(v(outn{$phase}) - v(outp{$phase}))
  echo "supply_phi{$phase}_out = $&gain"
end
.endc
.end
