* model parameters: capacitance of every bottom plate of the unit array to the summing nodes

* The parameters are, in fF:
*   cap_NET_sp, cap_NET_sn   capacitance from bottom plate NET to SP and to SN
*   cap_sp_total             everything on SP, the load that Ci drives in phi2
*   ci_ff                    Ci of one side, 64 units at this corner's nominal size
* and the references vrefp and vrefn in V.
* The kit draws MIM mismatch inside ngspice under the sample's seed, so these
* come from the simulated array and not from its w and l.

* summing nodes at the OTA's output common mode (0.52 VDD), bottom plates at mid-reference
Vsp sp 0 {0.52*vdd} AC 0
Vsn sn 0 {0.52*vdd} AC 0
Vah ah 0 {vrefp/2} AC 0
Val al 0 {vrefp/2} AC 0
Vbh bh 0 {vrefp/2} AC 0
Vbl bl 0 {vrefp/2} AC 0
Vdp0 dp0 0 {vrefp/2} AC 0
Vdp1 dp1 0 {vrefp/2} AC 0
Vdp2 dp2 0 {vrefp/2} AC 0
Vdp3 dp3 0 {vrefp/2} AC 0
Vdp4 dp4 0 {vrefp/2} AC 0
Vdpx dpx 0 {vrefp/2} AC 0
Vdn0 dn0 0 {vrefp/2} AC 0
Vdn1 dn1 0 {vrefp/2} AC 0
Vdn2 dn2 0 {vrefp/2} AC 0
Vdn3 dn3 0 {vrefp/2} AC 0
Vdn4 dn4 0 {vrefp/2} AC 0
Vdnx dnx 0 {vrefp/2} AC 0

Xarray sp sn ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx 0 unit_array

* Ci is 64 units in the integrator, outside the array, so it is taken at the
* corner's nominal unit. Its own mismatch only scales the integrator state.
.param ci_nominal = {64*sw_cap_mim_ca*pwr(7 + sw_cap_mim_dw*1e6, 2)}
Vci ci 0 {ci_nominal*1e15}
Rci ci 0 1k

.csparam vrefp_level = {vrefp}
.csparam vrefn_level = {vrefn}

.control
set num_threads=1
echo "vrefp = $&vrefp_level"
echo "vrefn = $&vrefn_level"
op
let ci_value = v(ci)
echo "ci_ff = $&ci_value"

set freq = 1e3
foreach net ah al bh bl dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx sp
  alter v$net acmag = 1
  ac lin 1 $freq $freq
  let to_sp = imag(vsp#branch)/(2*pi*$freq)*1e15
  let to_sn = imag(vsn#branch)/(2*pi*$freq)*1e15
  if $net eq sp
    let total = -to_sp
    echo "cap_sp_total = $&total"
  else
    echo "cap_{$net}_sp = $&to_sp"
    echo "cap_{$net}_sn = $&to_sn"
  end
  alter v$net acmag = 0
end
.endc
.end
