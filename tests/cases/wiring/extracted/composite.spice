* composite extracted: 4.5 fF on P
.subckt composite P Q G0 GS VDD VSS
Cw0 P VSS 4.5e-15
Cw1 Q VSS 1e-15
.ends composite
