* a one-port of 100 fF to ground
.subckt shunt_cap A VSS
C1 A VSS 100f
.ends shunt_cap
