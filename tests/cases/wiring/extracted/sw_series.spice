* sw_series extracted: 1.0 fF on A
.subckt sw_series A Z G VDD VSS
Cw0 A VSS 1e-15
.ends sw_series
