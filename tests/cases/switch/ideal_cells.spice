* ideal stand-ins for the switch bench, for the hand calculation
* A switch that is on adds 10 ohm and, through a 1 ohm gate-switched branch, 10 fF, so the on and
* off capacitances differ. 20 fF in series with 2 nH stays in both states. Its effective capacitance
* rises from 26 fF at 12 GHz to 29 fF at 14 GHz, which pins the 14 GHz point of Ron and Coff.
.subckt sw_series A Z G VDD VSS
B1 A Z I = (V(G, VSS) > 0 ? 0.1 : 1e-15) * V(A, Z)
B2 A N2 I = (V(G, VSS) > 0 ? 1 : 1e-15) * V(A, N2)
C2 N2 Z 10f
C1 A N1 20f
L1 N1 Z 2n
.ends sw_series
.subckt sw_shunt A G VDD VSS
X1 A VSS G VDD VSS sw_series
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
