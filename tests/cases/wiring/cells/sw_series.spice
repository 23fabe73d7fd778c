* sw_series as signoff extract writes it, 1.0 fF on A (written for the wiring tests)
.subckt sw_series A Z G VDD VSS
Cw0 A VSS 1e-15
.ends sw_series
