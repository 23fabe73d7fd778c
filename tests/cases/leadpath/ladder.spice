* a port that feeds two fingers of one switch through a small ladder, and one finger of another
.subckt ladder A Z G1 G2 VSS
R1 A A__n1 2
R2 A__n1 A__t1 3
R3 A__n1 A__t2 6
R4 A A__t3 0.5
X1 A__t1 G1 Z__t1 VSS sg13_lv_nmos w=4u l=0.13u
X2 Z__t2 G1 A__t2 VSS sg13_lv_nmos w=4u l=0.13u
X3 A__t3 G2 Z__t3 VSS sg13_lv_nmos w=4u l=0.13u
R5 Z__t1 Z 1m
.ends ladder
