* rodvoiceadc integrator: bias, OTA, CMFB, auto-zero and Ci switches, Ci

* The OTA inputs (INM, INP) and the CMFB control (CMFBO out of the CMFB,
* CMFBI into the OTA) are ports of integrator_loop, so that the stability
* testbench can open both loops. integrator ties them together.
.subckt integrator_loop SP SN OUTP OUTN INM INP CMFBO CMFBI P1 P1B P1E P1EB P2 P2B P2E P2EB CIRST CIRSTB
+ RST RSTB IBIAS SPEED VDD VSS

Xbias IBIAS SPEED VOCM VBN VCN VBP VCP VDD VSS bias

* SP is the inverting input for OUTP, so charge into SP lowers OUTP
Xota INM INP OUTP OUTN CMFBI VBN VCN VBP VCP VDD VSS ota
Xcmfb OUTP OUTN CMFBO VOCM VBN P1 P1B P2 P2B RST RSTB VDD VSS cmfb

* auto-zero in phi1e
XMAZPN SP P1E OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZPP SP P1EB OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZNN SN P1E OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZNP SN P1EB OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Half-size dummies on the summing nodes take back the charge that the
* auto-zero switches release when P1E falls.
XMAZDPN SP P1EB SP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZDPP SP P1E SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZDNN SN P1EB SN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAZDNP SN P1E SN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Ci input side, opened by P2E ahead of the output side (bottom-plate sampling)
XMCIPN SP P2E CIAP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCIPP SP P2EB CIAP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCINN SN P2E CIAN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCINP SN P2EB CIAN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Ci keeps the charge that the P2E switch injects on its plate, so a
* half-size dummy on that plate takes it back.
XMCIDPN CIAP P2EB CIAP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCIDPP CIAP P2E CIAP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCIDNN CIAN P2EB CIAN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCIDNP CIAN P2E CIAN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Ci output side, opened by P2
XMCOPN CIBP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCOPP CIBP P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCONN CIBN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCONP CIBN P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Ci reset: shorts the floating Ci while CIRST is high. Its charge splits
* evenly onto the two plates when it opens, so it needs no dummy. After an
* overload the plates meet between 0.6 and 1.1 V, where at ss_cold only one
* device conducts, close to its threshold. Both are wide for that, and clear
* a full windup to about 0.01 LSB in one pulse.
XMCRPN CIAP CIRST CIBP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCRPP CIAP CIRSTB CIBP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCRNN CIAN CIRST CIBN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCRNP CIAN CIRSTB CIBN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Ci, 64 units of 7 x 7 um per side. The unit is that of Cs and the DAC, so
* Cs/Ci stays 1 at every cap corner, and each unit draws its own mismatch.
XCIP0 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP1 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP2 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP3 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP4 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP5 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP6 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP7 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP8 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP9 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP10 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP11 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP12 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP13 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP14 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP15 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP16 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP17 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP18 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP19 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP20 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP21 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP22 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP23 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP24 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP25 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP26 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP27 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP28 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP29 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP30 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP31 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP32 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP33 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP34 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP35 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP36 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP37 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP38 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP39 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP40 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP41 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP42 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP43 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP44 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP45 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP46 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP47 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP48 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP49 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP50 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP51 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP52 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP53 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP54 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP55 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP56 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP57 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP58 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP59 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP60 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP61 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP62 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIP63 CIAP CIBP sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN0 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN1 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN2 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN3 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN4 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN5 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN6 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN7 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN8 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN9 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN10 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN11 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN12 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN13 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN14 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN15 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN16 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN17 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN18 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN19 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN20 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN21 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN22 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN23 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN24 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN25 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN26 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN27 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN28 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN29 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN30 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN31 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN32 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN33 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN34 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN35 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN36 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN37 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN38 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN39 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN40 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN41 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN42 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN43 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN44 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN45 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN46 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN47 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN48 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN49 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN50 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN51 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN52 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN53 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN54 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN55 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN56 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN57 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN58 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN59 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN60 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN61 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN62 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCIN63 CIAN CIBN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

* estimated wire loads: Ci plates and outputs
CwCIAP CIAP VSS 20f
CwCIAN CIAN VSS 20f
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
.ends integrator_loop

.subckt integrator SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB CIRST CIRSTB RST RSTB IBIAS SPEED
+ VDD VSS
Xloop SP SN OUTP OUTN SP SN CMFB CMFB P1 P1B P1E P1EB P2 P2B P2E P2EB CIRST CIRSTB RST RSTB IBIAS SPEED
+ VDD VSS integrator_loop
.ends integrator
