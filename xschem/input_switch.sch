v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=BH}
C {devices/iopin.sym} -400 -940 0 0 {name=p3 lab=BL}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=PS}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=PSB}
C {devices/ipin.sym} -400 -850 0 0 {name=p6 lab=PR}
C {devices/ipin.sym} -400 -820 0 0 {name=p7 lab=PRB}
C {devices/iopin.sym} -400 -790 0 0 {name=p8 lab=VREFP}
C {devices/iopin.sym} -400 -760 0 0 {name=p9 lab=VREFN}
C {devices/iopin.sym} -400 -730 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -700 0 0 {name=p11 lab=VSS}
T {Sampling gates, VIN to both halves} -40 -810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -740 0 0 {name=MNH
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l2 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l3 sig_type=std_logic lab=BH}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {L = 0.3 leaks a tenth of L = 0.15 at Vgs = 0.
Both devices near threshold at VIN 0.9 V,
ss_cold: 1.6 kOhm worst} -20 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -740 0 0 {name=MPH
L=0.7
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -710 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 200 -740 0 0 {name=l6 sig_type=std_logic lab=PSB}
C {devices/lab_pin.sym} 240 -770 0 1 {name=l7 sig_type=std_logic lab=BH}
C {devices/lab_pin.sym} 240 -740 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Held off by only VDD - VREFP = 0.12 V at 1.62 V.
L = 0.7 leaks 9 nA at ff, 85 C (0.47 uA at 0.35, W 32).
Standard Vt leaves a 150 kOhm gap near VIN 1 V
at ss_cold. W = 48 gives 200 Ohm near VREFP,
where the PMOS alone carries the input} 200 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -740 0 0 {name=MNL
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -770 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l10 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 460 -710 0 1 {name=l11 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 460 -740 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -740 0 0 {name=MPL
L=0.7
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -710 0 1 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 640 -740 0 0 {name=l14 sig_type=std_logic lab=PSB}
C {devices/lab_pin.sym} 680 -770 0 1 {name=l15 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 680 -740 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {Reference gates, one device each} -40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MPREF
L=0.35
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l17 sig_type=std_logic lab=BH}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l18 sig_type=std_logic lab=PRB}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l19 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {VREFP is 1.5 V, so a PMOS alone conducts.
Standard Vt because it is held off by only
0.12 V at 1.62 V. W = 20 keeps 0.6 kOhm} -20 -375 0 0 0.2 0.2 {}
T {Standard Vt: full gate drive to VREFN,
and a seventh of the LVT leakage at Vgs = 0} 200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -420 0 0 {name=MNREF
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l21 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l22 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l23 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l24 sig_type=std_logic lab=VSS}
