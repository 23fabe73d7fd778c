* cut short before its .ends
.subckt line A Z VSS
Cw0 A VSS 1e-15
