* sw_shunt extracted: 0.49 fF on A
.subckt sw_shunt A G VDD VSS
Cw0 A VSS 0.49e-15
.ends sw_shunt
