* a wiring resistor with one node
.subckt line A Z VSS
Rw0 A 1.5
.ends line
