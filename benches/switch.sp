* switch bench: spdt and dpdt paths, sw_series Ron and Coff, 12 to 16 GHz
* Every port is a 50 ohm source. A run drives the ports of one set with 2 V and the rest with 0 V,
* so S(j,k) = V(j) for j /= k and S(k,k) = V(k) - 1 at the driven port k.
.param deep=0
.param voff={-0.9 - deep*(vdd - 0.9)}
.param drive1=2
.param drive2=0
.param swsoa=1

* SPDT, throw P0 selected
XSPDT c p0 p1 g0 g1 gs0 gs1 vdd_rail 0 spdt
VC c_s 0 dc 0 ac {drive1}
RC c_s c 50
VP0 p0_s 0 dc 0 ac {drive2}
RP0 p0_s p0 50
RP1 p1 0 50
VG0 g0 0 {vdd}
VG1 g1 0 {voff}
VGS0 gs0 0 {voff}
VGS1 gs1 0 {vdd}

* DPDT, A to C selected
XDPDT a b cc d gac gad gbc gbd gsa gsb gsc gsd vdd_rail 0 dpdt
VA a_s 0 dc 0 ac {drive1}
RA a_s a 50
RB b 0 50
VCC cc_s 0 dc 0 ac {drive2}
RCC cc_s cc 50
RD d 0 50
VGAC gac 0 {vdd}
VGAD gad 0 {voff}
VGBC gbc 0 {voff}
VGBD gbd 0 {voff}
VGSA gsa 0 {voff}
VGSB gsb 0 {vdd}
VGSC gsc 0 {voff}
VGSD gsd 0 {vdd}

* sw_series on and off
XON on_a on_z gon vdd_rail 0 sw_series
VONA on_as 0 dc 0 ac {drive1}
RONA on_as on_a 50
VONZ on_zs 0 dc 0 ac {drive2}
RONZ on_zs on_z 50
VGON gon 0 {vdd}
XOFF off_a off_z goff vdd_rail 0 sw_series
VOFFA off_as 0 dc 0 ac {drive1}
ROFFA off_as off_a 50
VOFFZ off_zs 0 dc 0 ac {drive2}
ROFFZ off_zs off_z 50
VGOFF goff 0 {voff}

VDD vdd_rail 0 {vdd}

.control
set num_threads=1
op
echo telstep soa count from here

* OFF GATES AT -0.9 V
alterparam drive1=2
alterparam drive2=0
reset
ac lin 17 12g 16g
wrdata switch_mid_1.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
alterparam drive1=0
alterparam drive2=2
reset
ac lin 17 12g 16g
wrdata switch_mid_2.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)

* OFF GATES AT THE DEEPEST RAIL, -VDD
alterparam deep=1
alterparam drive1=2
alterparam drive2=0
reset
ac lin 17 12g 16g
wrdata switch_deep_1.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
alterparam drive1=0
alterparam drive2=2
reset
ac lin 17 12g 16g
wrdata switch_deep_2.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
.endc
.end
