* a wiring capacitor whose value can't be read
.subckt line A Z VSS
Cw0 A VSS 1.2ff
.ends line
