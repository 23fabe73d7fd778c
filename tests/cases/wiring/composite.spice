* a composite: port P reaches one sw_series A and one sw_shunt A
.subckt composite P Q G0 GS VDD VSS
X0 P Q G0 VDD VSS sw_series
X1 P GS VDD VSS sw_shunt
.ends composite
