* dac_inl: bit weights of the unit array and INL of the signed 6-bit DAC

* summing nodes held by bench sources, bottom plates driven one bit at a time in .ac
* Auto-zero leaves the summing nodes at the OTA's output common mode, VOCM = 0.52 VDD.
Vsp sp 0 {0.52*vdd}
Vsn sn 0 {0.52*vdd}
Vah ah 0 {vrefp/2}
Val al 0 {vrefp/2}
Vbh bh 0 {vrefp/2}
Vbl bl 0 {vrefp/2}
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

* nominal unit of this corner, without mismatch
.param unit_nominal = {sw_cap_mim_ca*pwr(7 + sw_cap_mim_dw*1e6, 2)}
Vunit unit 0 {unit_nominal*1e15}
Runit unit 0 1k

.control
op
let unit_value = v(unit)
set unit_ff = "$&unit_value"

* capacitance from each bottom plate to SP and SN, in fF
set freq = 1e3
foreach bit dp0 dp1 dp2 dp3 dp4 dpx dn0 dn1 dn2 dn3 dn4 dnx
  alter v$bit acmag = 1
  ac lin 1 $freq $freq
  let to_sp = imag(vsp#branch)/(2*pi*$freq)*1e15
  let to_sn = imag(vsn#branch)/(2*pi*$freq)*1e15
  set c_{$bit}_sp = "$&to_sp"
  set c_{$bit}_sn = "$&to_sn"
  alter v$bit acmag = 0
end

* differential weight: DP and DN bits move in opposite directions
let weight = vector(5)
let weight[0] = $c_dp0_sp + $c_dn0_sn - $c_dp0_sn - $c_dn0_sp
let weight[1] = $c_dp1_sp + $c_dn1_sn - $c_dp1_sn - $c_dn1_sp
let weight[2] = $c_dp2_sp + $c_dn2_sn - $c_dp2_sn - $c_dn2_sp
let weight[3] = $c_dp3_sp + $c_dn3_sn - $c_dp3_sn - $c_dn3_sp
let weight[4] = $c_dp4_sp + $c_dn4_sn - $c_dp4_sn - $c_dn4_sp
let extra = $c_dpx_sp + $c_dnx_sn - $c_dpx_sn - $c_dnx_sp

* sign-magnitude: code -c uses the units of +c with the opposite swing, so the
* transfer is odd and codes 0 to 31 give the INL of -31 to +31
let code = vector(32)
let level = 0*code
let k = 0
while k < 5
  let bitval = floor(code/(2^k)) - 2*floor(code/(2^(k+1)))
  let level = level + bitval*weight[k]
  let k = k + 1
end

* end-point line through codes -31 and +31 (it passes through 0)
let gain = level[31]/31
let inl = (level - gain*code)/(2*$unit_ff)
let inl_lsb = vecmax(abs(inl))

let bit_err = 100*(weight/(gain*(2^vector(5))) - 1)
let extra_err = 100*(extra/gain - 1)
let unit_err = 100*(gain/(2*$unit_ff) - 1)

echo "inl_lsb = $&inl_lsb"
let err0 = bit_err[0]
let err1 = bit_err[1]
let err2 = bit_err[2]
let err3 = bit_err[3]
let err4 = bit_err[4]
echo "bit0_err_pct = $&err0"
echo "bit1_err_pct = $&err1"
echo "bit2_err_pct = $&err2"
echo "bit3_err_pct = $&err3"
echo "bit4_err_pct = $&err4"
echo "extra_err_pct = $&extra_err"
echo "unit_vs_nominal_pct = $&unit_err"
echo "unit_nominal_ff = $unit_ff"
.endc
.end
