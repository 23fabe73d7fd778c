* ideal stand-ins for the switch bench: 10 ohm on, 20 fF off, for the hand calculation
.subckt sw_series A Z G VDD VSS
B1 A Z I = (V(G, VSS) > 0 ? 0.1 : 1e-15) * V(A, Z)
C1 A Z 20f
.ends sw_series
.subckt sw_shunt A G VDD VSS
B1 A VSS I = (V(G, VSS) > 0 ? 0.1 : 1e-15) * V(A, VSS)
C1 A VSS 20f
.ends sw_shunt
.subckt spdt C P0 P1 G0 G1 GS0 GS1 VDD VSS
X0 C P0 G0 VDD VSS sw_series
X1 C P1 G1 VDD VSS sw_series
XS0 P0 GS0 VDD VSS sw_shunt
XS1 P1 GS1 VDD VSS sw_shunt
.ends spdt
.subckt dpdt A B C D GAC GAD GBC GBD GSA GSB GSC GSD VDD VSS
XAC A C GAC VDD VSS sw_series
XAD A D GAD VDD VSS sw_series
XBC B C GBC VDD VSS sw_series
XBD B D GBD VDD VSS sw_series
XSA A GSA VDD VSS sw_shunt
XSB B GSB VDD VSS sw_shunt
XSC C GSC VDD VSS sw_shunt
XSD D GSD VDD VSS sw_shunt
.ends dpdt
