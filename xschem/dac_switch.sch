v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=BP}
C {devices/ipin.sym} -400 -970 0 0 {name=p2 lab=NEG}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -400 -910 0 0 {name=p4 lab=P2}
C {devices/iopin.sym} -400 -880 0 0 {name=p5 lab=VREFP}
C {devices/iopin.sym} -400 -850 0 0 {name=p6 lab=VREFN}
C {devices/iopin.sym} -400 -820 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -790 0 0 {name=p8 lab=VSS}
T {UP = SEL and (NEG xnor P2): an unselected unit rests on VREFN in both phases} -40 -810 0 0 0.4 0.4 {}
T {so that a change of sign moves no unselected unit while the OTA is auto-zeroed in phi1} -40 -780 0 0 0.2 0.2 {}
T {MN1, MN9-MN12 at twice the minimum width, since three are in series in the pull-down} -40 -660 0 0 0.2 0.2 {}
T {MN2/MP3 at twice the minimum, driving four gates of the break-before-make stage} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=MN1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l3 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -740 0 0 {name=MN2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 240 -770 0 1 {name=l5 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 200 -740 0 0 {name=l6 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 240 -710 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -740 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -740 0 0 {name=MP3
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 460 -710 0 1 {name=l9 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l10 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 460 -770 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -740 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -740 0 0 {name=MP4
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 680 -710 0 1 {name=l13 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 640 -740 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 680 -770 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -740 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -740 0 0 {name=MN5
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 900 -770 0 1 {name=l17 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 860 -740 0 0 {name=l18 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 900 -710 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -740 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -740 0 0 {name=MP6
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l21 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l22 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -740 0 0 {name=MN7
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1340 -770 0 1 {name=l25 sig_type=std_logic lab=NEG_N}
C {devices/lab_pin.sym} 1300 -740 0 0 {name=l26 sig_type=std_logic lab=NEG}
C {devices/lab_pin.sym} 1340 -710 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -740 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -740 0 0 {name=MP8
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1560 -710 0 1 {name=l29 sig_type=std_logic lab=NEG_N}
C {devices/lab_pin.sym} 1520 -740 0 0 {name=l30 sig_type=std_logic lab=NEG}
C {devices/lab_pin.sym} 1560 -770 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -740 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MN9
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l33 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l34 sig_type=std_logic lab=NEG}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l35 sig_type=std_logic lab=UP_na}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -540 0 0 {name=MN10
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 240 -570 0 1 {name=l37 sig_type=std_logic lab=UP_na}
C {devices/lab_pin.sym} 200 -540 0 0 {name=l38 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 240 -510 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -540 0 0 {name=MN11
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 460 -570 0 1 {name=l41 sig_type=std_logic lab=PDX}
C {devices/lab_pin.sym} 420 -540 0 0 {name=l42 sig_type=std_logic lab=NEG_N}
C {devices/lab_pin.sym} 460 -510 0 1 {name=l43 sig_type=std_logic lab=UP_nb}
C {devices/lab_pin.sym} 460 -540 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -540 0 0 {name=MN12
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 680 -570 0 1 {name=l45 sig_type=std_logic lab=UP_nb}
C {devices/lab_pin.sym} 640 -540 0 0 {name=l46 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 680 -510 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -540 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -540 0 0 {name=MP13
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 900 -510 0 1 {name=l49 sig_type=std_logic lab=UP_pm}
C {devices/lab_pin.sym} 860 -540 0 0 {name=l50 sig_type=std_logic lab=NEG}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -540 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -540 0 0 {name=MP14
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l53 sig_type=std_logic lab=UP_pm}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l54 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -540 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -540 0 0 {name=MP15
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 1340 -510 0 1 {name=l57 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 1300 -540 0 0 {name=l58 sig_type=std_logic lab=NEG_N}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l59 sig_type=std_logic lab=UP_pm}
C {devices/lab_pin.sym} 1340 -540 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -540 0 0 {name=MP16
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 1560 -510 0 1 {name=l61 sig_type=std_logic lab=UP_N}
C {devices/lab_pin.sym} 1520 -540 0 0 {name=l62 sig_type=std_logic lab=P2_N}
C {devices/lab_pin.sym} 1560 -570 0 1 {name=l63 sig_type=std_logic lab=UP_pm}
C {devices/lab_pin.sym} 1560 -540 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {Break before make} -40 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MN17
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 -250 0 1 {name=l65 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l66 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l67 sig_type=std_logic lab=GP_n1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {GP low only once GN is low, and GN high only once GP is high} -20 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -220 0 0 {name=MN18
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 240 -250 0 1 {name=l69 sig_type=std_logic lab=GP_n1}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l70 sig_type=std_logic lab=GN_N}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -220 0 0 {name=MP19
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 460 -190 0 1 {name=l73 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l74 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -220 0 0 {name=MP20
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 680 -190 0 1 {name=l77 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l78 sig_type=std_logic lab=GN_N}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MN21
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 900 -250 0 1 {name=l81 sig_type=std_logic lab=GN_N}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l82 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 900 -190 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=MP22
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l85 sig_type=std_logic lab=GN_N}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l86 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -220 0 0 {name=MP23
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 1340 -190 0 1 {name=l89 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l90 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=l91 sig_type=std_logic lab=GN_p1}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -220 0 0 {name=MP24
L=0.15
W=1.68
nf=1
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
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l93 sig_type=std_logic lab=GN_p1}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l94 sig_type=std_logic lab=GP_N}
C {devices/lab_pin.sym} 1560 -250 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -220 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MN25
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 -50 0 1 {name=l97 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l98 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 10 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -20 0 0 {name=MN26
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 240 -50 0 1 {name=l101 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l102 sig_type=std_logic lab=GP_N}
C {devices/lab_pin.sym} 240 10 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -20 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=MN27
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 460 -50 0 1 {name=l105 sig_type=std_logic lab=GP_N}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l106 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 460 10 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -20 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 -20 0 0 {name=MP28
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 680 10 0 1 {name=l109 sig_type=std_logic lab=GP_N}
C {devices/lab_pin.sym} 640 -20 0 0 {name=l110 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {Bottom-plate switches} -40 230 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MREFP
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l113 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l114 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l115 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 20 300 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {780 Ohm at ss_cold, 16 units settle to 0.1% in about 3 ns} -20 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=MREFN
L=0.15
W=2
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
C {devices/lab_pin.sym} 240 270 0 1 {name=l117 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 200 300 0 0 {name=l118 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 240 330 0 1 {name=l119 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 240 300 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {500 Ohm at ss_cold} 200 345 0 0 0.2 0.2 {}
