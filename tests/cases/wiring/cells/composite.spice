* a composite as signoff extract writes it, 4.5 fF on P (written for the wiring tests)
.subckt composite P Q G0 GS VDD VSS
Cw0 P VSS 4.5e-15
Cw1 Q VSS 1e-15
.ends composite
