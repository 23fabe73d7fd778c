* sw_shunt as signoff extract writes it, 0.49 fF on A (written for the wiring tests)
.subckt sw_shunt A G VDD VSS
Cw0 A VSS 0.49e-15
.ends sw_shunt
