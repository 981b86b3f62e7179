* model parameters: Ci voltage left by one reset pulse after a windup to either clip level

* The parameters are ci_residual_pos_v and ci_residual_neg_v, the Ci voltage
* as OUTN - OUTP after a windup to ota_clip_high_v and to ota_clip_low_v.
* The bench sets speed_level, ota_vocm_v and the two clip levels from the OTA deck.

Vdd vdd 0 {vdd}
Vspeed speed 0 {speed_level*vdd}

* phi1 held, as when the overload reset comes; RST holds the CMFB preset
* so that the outputs have a DC level
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1e p1e 0 {vdd}
Vp1eb p1eb 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp2e p2e 0 0
Vp2eb p2eb 0 {vdd}
Vrst rst 0 {vdd}
Vrstb rstb 0 0

* CIRST pulse of 30 ns through kit gates (clkgen gives 28 to 38 ns)
Vpulse pulse 0 PWL(0 0 5n 0 5.2n {vdd} 35n {vdd} 35.2n 0)
Xbuf pulse 0 0 vdd vdd cirst sky130_fd_sc_hd__buf_4
Xinv pulse 0 0 vdd vdd cirstb sky130_fd_sc_hd__inv_2

* one integrator wound up each way
Ibias1 vdd ibias1 {ibias}
Ibias2 vdd ibias2 {ibias}
Xpos sp1 sn1 outp1 outn1 sp1 sn1 cmfb1 cmfb1 p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb ibias1 speed
+ vdd 0 integrator_loop
Xneg sp2 sn2 outp2 outn2 sp2 sn2 cmfb2 cmfb2 p1 p1b p1e p1eb p2 p2b p2e p2eb cirst cirstb rst rstb ibias2 speed
+ vdd 0 integrator_loop

.include $ROOT/spice/integrator.spice

* Ci as phi2 left it: summing-node plates at the common mode, output plates
* at the clip level
.ic v(xpos.ciap) = {ota_vocm_v} v(xpos.cian) = {ota_vocm_v}
+ v(xpos.cibp) = {ota_vocm_v - ota_clip_high_v/2} v(xpos.cibn) = {ota_vocm_v + ota_clip_high_v/2}
.ic v(xneg.ciap) = {ota_vocm_v} v(xneg.cian) = {ota_vocm_v}
+ v(xneg.cibp) = {ota_vocm_v - ota_clip_low_v/2} v(xneg.cibn) = {ota_vocm_v + ota_clip_low_v/2}

.tran 0.05n 60n

.control
set num_threads=1
save xpos.ciap xpos.cibp xpos.cian xpos.cibn xneg.ciap xneg.cibp xneg.cian xneg.cibn
run
let vci_pos = v(xpos.cibn) - v(xpos.cian) - v(xpos.cibp) + v(xpos.ciap)
let vci_neg = v(xneg.cibn) - v(xneg.cian) - v(xneg.cibp) + v(xneg.ciap)
meas tran windup_pos find vci_pos at=4n
meas tran windup_neg find vci_neg at=4n
meas tran residual_pos find vci_pos at=55n
meas tran residual_neg find vci_neg at=55n
echo "ci_windup_pos_v = $&windup_pos"
echo "ci_windup_neg_v = $&windup_neg"
echo "ci_residual_pos_v = $&residual_pos"
echo "ci_residual_neg_v = $&residual_neg"
.endc
.end
