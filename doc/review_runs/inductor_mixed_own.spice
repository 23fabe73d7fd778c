* mixed_probe: the project's own netlist for the pex probe, the inductor and sw_series's devices
.subckt mixed_probe A Z G VDD VSS
XL1 A mid VSS inductor2 w=3u s=2.1u d=40u nr_r=1
XM1 mid xsw_gate Z xsw_body sg13_lv_nmos w=64u l=0.13u ng=16
XRG G xsw_gate VSS rhigh w=0.5u l=5u
XRB xsw_body VSS VSS rhigh w=0.5u l=5u
XRR xsw_ring VDD VSS rhigh w=0.5u l=5u
.ends mixed_probe
