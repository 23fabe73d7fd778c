* a resistor whose value can't be read
.subckt garbled A Z G VSS
R1 A A__t1 2x5
X1 A__t1 G Z VSS sg13_lv_nmos w=4u l=0.13u
.ends garbled
