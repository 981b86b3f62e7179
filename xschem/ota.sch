v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -1200 0 0 {name=p1 lab=INM}
C {ipin.sym} -200 -1170 0 0 {name=p2 lab=INP}
C {opin.sym} -200 -1140 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -1110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -1080 0 0 {name=p5 lab=CMFB}
C {ipin.sym} -200 -1050 0 0 {name=p6 lab=VBN}
C {ipin.sym} -200 -1020 0 0 {name=p7 lab=VCN}
C {ipin.sym} -200 -990 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 -960 0 0 {name=p9 lab=VCP}
C {iopin.sym} -200 -930 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 -900 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
W=32
L=1
nf=8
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail, eight bias units (80 uA wideband); W/L 32 keeps it saturated with 0.26 V across it at ss_cold} 60 -10 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M1
W=40
L=0.5
nf=8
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
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=INM}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input, near weak inversion for gm/Id about 20 (800 uS at 40 uA); the 7 um unit triples the load} 760 -10 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M2
W=40
L=0.5
nf=8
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
C {lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input, matched to M1} 1460 -10 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MP1
W=160
L=2
nf=16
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
C {lab_pin.sym} 20 280 0 1 {name=l13 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 220 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {folding source, eight bias units (80 uA); LVT for gate headroom at 1.62 V} 60 240 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 250 0 0 {name=MP2
W=160
L=2
nf=16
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
C {lab_pin.sym} 720 280 0 1 {name=l17 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 680 250 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 220 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 250 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {folding source} 760 240 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 250 0 0 {name=MPC1
W=80
L=1
nf=8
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
C {lab_pin.sym} 1420 280 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1380 250 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1420 220 0 1 {name=l23 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1420 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode, wide for a low saturation voltage at the top of the swing} 1460 240 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPC2
W=80
L=1
nf=8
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
C {lab_pin.sym} 20 530 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 500 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 20 500 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cascode} 60 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNC1
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 720 470 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 500 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 720 530 0 1 {name=l31 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 720 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cascode} 760 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNC2
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 1420 470 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 500 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1420 530 0 1 {name=l35 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 1420 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode} 1460 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNB1
W=16
L=1
nf=4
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
C {lab_pin.sym} 20 720 0 1 {name=l37 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} -20 750 0 0 {name=l38 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 20 780 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {sink, four bias units (40 uA), gate driven by the CMFB} 60 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=MNB2
W=16
L=1
nf=4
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
C {lab_pin.sym} 720 720 0 1 {name=l41 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 680 750 0 0 {name=l42 sig_type=std_logic lab=CMFB}
C {lab_pin.sym} 720 780 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 750 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sink} 760 740 0 0 0.20 0.20 {}
T {Fully differential folded cascode OTA} -200 -1300 0 0 0.40 0.40 {}
