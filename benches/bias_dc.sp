* bias block DC: VOCM divider ratio, wideband

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vspeed speed_drive 0 {vdd}
Rspeed speed_drive speed 1k

Xbias ibias speed vocm vbn vcn vbp vcp vdd 0 bias

* loads: one copy of each OTA device that a bias line drives, drains held
* near their operating levels
Vtail tail 0 0.3
XMT tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfold fold 0 {vdd-0.4}
XMP1 fold vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vout out 0 {vdd/2}
Vsink sink 0 0.3
XMNC1 out vcn sink 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPC1 out vcp fold vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let ratio = v(vocm)/v(vdd)
echo "vocm_ratio = $&ratio"
.endc
.end
