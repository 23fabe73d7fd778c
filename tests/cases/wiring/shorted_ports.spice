* A and Z joined by a wiring resistor
.subckt line A Z VSS
Rw0 A Z 0.1
Cw0 A VSS 1e-15
.ends line
