* one sg13_lv_nmos with 1.59 V from gate to body, source and drain
.param swsoa=1
VG g 0 1.59
XM1 0 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
optran 1 10 10 0 0 0
op
echo telstep soa count from here
op
.endc
.end
