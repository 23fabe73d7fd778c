* a two-port line: A holds two resistive nodes and loads 2.99 fF, Z 3.01 fF
.subckt line A Z VSS
X0 A__n1 mid VSS rppd w=1u l=1u
X1 mid Z__n1 VSS rppd w=1u l=1u
X2 g A VSS rhigh w=0.5u l=5u
Rw0 A A__n1 1.5
Rw1 Z Z__n1 1.5
Cw0 A__n1 VSS 1.99e-15
Cw1 A Z__n1 0.6f
Cw2 A__n1 mid 0.4e-15
Cw3 A A__n1 5e-15
Cw4 Z VSS 3.01e-15
Cw5 A g 1e-15
.ends line
