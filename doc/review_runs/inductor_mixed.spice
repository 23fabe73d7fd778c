* mixed_probe: the inductor cell's Z on the series switch's A
.include ../../cells/sw_series.spice
.subckt mixed_probe A Z G VDD VSS
XL1 A mid VSS inductor2 w=3u s=2.1u d=40u nr_r=1
XSW mid Z G VDD VSS sw_series
.ends mixed_probe
