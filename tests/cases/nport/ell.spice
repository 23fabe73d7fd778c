* 25 ohm in series from P1, then 100 ohm to ground at P2
.subckt ell P1 P2 VSS
R1 P1 P2 25
R2 P2 VSS 100
.ends ell
