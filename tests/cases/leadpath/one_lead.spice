* an inductor cell's own extraction that has lost its Z side lead
.subckt one_lead A Z VSS
XL1 pin_a pin_z VSS inductor2 w=3u s=2.1u d=59.72u nr_r=1
Rlead0 A pin_a 0.512
.ends one_lead
