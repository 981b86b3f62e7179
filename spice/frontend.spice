* rodvoiceadc front end: sampling switches, unit array, DAC switches, integrator

.subckt frontend VIN VREFP VREFN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB CIRST CIRSTB RST RSTB
+ POL POLB DX DXB MAG0 MAG1 MAG2 MAG3 MAG4 IBIAS SPEED VDD VSS

* sampling capacitors: A fills from VIN in phi1, B in phi2
Xina VIN AH AL P1 P1B P2 P2B VREFP VREFN VDD VSS input_switch
Xinb VIN BH BL P2 P2B P1 P1B VREFP VREFN VDD VSS input_switch

Xarray SP SN AH AL BH BL DP0 DP1 DP2 DP3 DP4 DPX DN0 DN1 DN2 DN3 DN4 DNX VSS unit_array

* DAC+ on SP takes the signed input as it is, DAC- on SN its complement
Xdp0 DP0 POL MAG0 P2 VREFP VREFN VDD VSS dac_switch
Xdp1 DP1 POL MAG1 P2 VREFP VREFN VDD VSS dac_switch
Xdp2 DP2 POL MAG2 P2 VREFP VREFN VDD VSS dac_switch
Xdp3 DP3 POL MAG3 P2 VREFP VREFN VDD VSS dac_switch
Xdp4 DP4 POL MAG4 P2 VREFP VREFN VDD VSS dac_switch
Xdn0 DN0 POLB MAG0 P2 VREFP VREFN VDD VSS dac_switch
Xdn1 DN1 POLB MAG1 P2 VREFP VREFN VDD VSS dac_switch
Xdn2 DN2 POLB MAG2 P2 VREFP VREFN VDD VSS dac_switch
Xdn3 DN3 POLB MAG3 P2 VREFP VREFN VDD VSS dac_switch
Xdn4 DN4 POLB MAG4 P2 VREFP VREFN VDD VSS dac_switch

* Stabilizing unit, always selected. Its signed input is the inverted decision
* on the plus side, so DOUT = 1 takes one LSB off like pol = 0, mag = 1.
Xdpx DPX DXB VDD P2 VREFP VREFN VDD VSS dac_switch
Xdnx DNX DX VDD P2 VREFP VREFN VDD VSS dac_switch

Xint SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB CIRST CIRSTB RST RSTB IBIAS SPEED VDD VSS integrator

* estimated wire load: VIN to both switch pairs
Cwvin VIN VSS 40f
.ends frontend
