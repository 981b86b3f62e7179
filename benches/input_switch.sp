* input_switch: on-resistance of the sampling gates across the input range

* Xina samples (phi1) and Xinb connects its halves to the references, as in
* the front end during phi1. A 1 A ac current into each half of A reads the
* resistance between the VIN pin and that half.
.param vlow = {vrefn}
.param vhigh = {vrefp}
.param vtop = {0.52*vdd}
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

Vin vin_src 0 {vlow}
Rin vin_src vin 1k

* phase levels from kit gates: phi1 high, phi2 low
Vphase phase_src 0 {vdd}
Xbp1 phase_src 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xip1 p1 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_2
Xip2 p1 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
Xbp2 p1 0 0 vdd vdd p2b sky130_fd_sc_hd__buf_2

Xina vin ah al p1 p1b p2 p2b vrefp vrefn vdd 0 input_switch
Xinb vin bh bl p2 p2b p1 p1b vrefp vrefn vdd 0 input_switch

* Top plates sit at the OTA's auto-zero level in phi1, and the DAC plates
* wait at VREFN.
Vtop top 0 {vtop}
Xarray top top ah al bh bl vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ 0 unit_array

* estimated wire load of VIN to both switch pairs
Cwvin vin 0 40f

Iah 0 ah dc 0 ac 1
Ial 0 al dc 0 ac 1

.control
* ac results go to a plot of their own, so each point's figure is carried
* back to the constant plot as text before that plot is dropped
let points = 31
let worst = 0
let worst_vin = 0
let k = 0
while k < points
  let vx = vlow + (vhigh - vlow)*k/(points - 1)
  alter vin dc = $&vx
  ac lin 1 1k 1k
  let ron_point = max(mag(v(ah) - v(vin)), mag(v(al) - v(vin)))
  set ron_text = "$&ron_point"
  destroy
  let ron = $ron_text
  if ron > worst
    let worst = ron
    let worst_vin = vx
  end
  if k = 0
    let ron_low = ron
  end
  let k = k + 1
end
let ron_high = ron
echo "input_switch_ron_ohm = $&worst"
echo "input_switch_ron_worst_vin = $&worst_vin"
echo "input_switch_ron_vrefn_ohm = $&ron_low"
echo "input_switch_ron_vrefp_ohm = $&ron_high"
.endc
.end
