* a device whose terminal on A has no resistor to the port
.subckt open A Z G VSS
R1 A A__n1 2
X1 A__t1 G Z VSS sg13_lv_nmos w=4u l=0.13u
.ends open
