* switch bench: spdt and dpdt paths, sw_series Ron and Coff, 12 to 16 GHz
* Every port is a 50 ohm source. A run drives the ports of one set with 2 V and the rest with 0 V,
* so S(j,k) = V(j) for j /= k and S(k,k) = V(k) - 1 at the driven port k.
* Levels and drives change by alter, never by reset, so every analysis after the first operating
* point starts from a solved one: the SOA count then sees no Newton trial values.
* The operating point is limited by count (ten fixed gmin and source steps, no transient op), so a
* circuit without a solution fails in seconds instead of stepping for minutes.
.param voff=-0.9
.param swsoa=1

* SPDT, throw P0 selected
XSPDT c p0 p1 g0 g1 gs0 gs1 vdd_rail 0 spdt
VC c_s 0 dc 0 ac 2
RC c_s c 50
VP0 p0_s 0 dc 0 ac 0
RP0 p0_s p0 50
RP1 p1 0 50
VG0 g0 0 {vdd}
VG1 g1 0 {voff}
VGS0 gs0 0 {voff}
VGS1 gs1 0 {vdd}

* DPDT, A to C selected
XDPDT a b cc d gac gad gbc gbd gsa gsb gsc gsd vdd_rail 0 dpdt
VA a_s 0 dc 0 ac 2
RA a_s a 50
RB b 0 50
VCC cc_s 0 dc 0 ac 0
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
VONA on_as 0 dc 0 ac 2
RONA on_as on_a 50
VONZ on_zs 0 dc 0 ac 0
RONZ on_zs on_z 50
VGON gon 0 {vdd}
XOFF off_a off_z goff vdd_rail 0 sw_series
VOFFA off_as 0 dc 0 ac 2
ROFFA off_as off_a 50
VOFFZ off_zs 0 dc 0 ac 0
ROFFZ off_zs off_z 50
VGOFF goff 0 {voff}

VDD vdd_rail 0 {vdd}

.control
set num_threads=1
optran 1 10 10 0 0 0
op
echo telstep soa count from here

* OFF GATES AT -0.9 V
ac lin 17 12g 16g
wrdata switch_mid_1.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
alter vc acmag = 0
alter va acmag = 0
alter vona acmag = 0
alter voffa acmag = 0
alter vp0 acmag = 2
alter vcc acmag = 2
alter vonz acmag = 2
alter voffz acmag = 2
ac lin 17 12g 16g
wrdata switch_mid_2.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)

* OFF GATES AT THE DEEPEST RAIL, -VDD
let deepest = -@vdd[dc]
alter vg1 dc = deepest
alter vgs0 dc = deepest
alter vgad dc = deepest
alter vgbc dc = deepest
alter vgbd dc = deepest
alter vgsa dc = deepest
alter vgsc dc = deepest
alter vgoff dc = deepest
ac lin 17 12g 16g
wrdata switch_deep_2.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
alter vp0 acmag = 0
alter vcc acmag = 0
alter vonz acmag = 0
alter voffz acmag = 0
alter vc acmag = 2
alter va acmag = 2
alter vona acmag = 2
alter voffa acmag = 2
ac lin 17 12g 16g
wrdata switch_deep_1.txt v(c) v(p0) v(p1) v(a) v(cc) v(d) v(on_a) v(on_z) v(off_a) v(off_z)
print v(g1) v(goff)
.endc
.end
