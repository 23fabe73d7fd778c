* gdrv stacked output stages at ff_cold with SOA warnings on: shared wells, and wells tied to own sources
.lib cornerMOShv.lib mos_ff
.param swsoa=1
.temp -40

* SUPPLIES
VDD vdd 0 1.32
VNEG vneg 0 -1.25

* GATE DRIVES
* The pull-up gate swings VSS to VDD and the pull-down gate VNEG to VSS, so both outputs start high.
VGP gate_p 0 pulse(0 1.32 100n 1n 1n 200n 400n)
VGN gate_n 0 pulse(-1.25 0 100n 1n 1n 200n 400n)

* SHARED WELLS
* Both PMOS sit in one n-well at VDD, and both NMOS in one isolated p-well at VNEG.
XP1S mid_ps gate_p vdd vdd sg13_hv_pmos w=4u l=0.4u
XP2S out_s 0 mid_ps vdd sg13_hv_pmos w=4u l=0.4u
XN2S out_s 0 mid_ns vneg sg13_hv_nmos w=2u l=0.45u
XN1S mid_ns gate_n vneg vneg sg13_hv_nmos w=2u l=0.45u
CLOADS out_s 0 0.2p

* WELLS TIED TO OWN SOURCES
* The middle nodes float while their half of the stack is off, since no hold switch is drawn.
XP1O mid_po gate_p vdd vdd sg13_hv_pmos w=4u l=0.4u
XP2O out_o 0 mid_po mid_po sg13_hv_pmos w=4u l=0.4u
XN2O out_o 0 mid_no mid_no sg13_hv_nmos w=2u l=0.45u
XN1O mid_no gate_n vneg vneg sg13_hv_nmos w=2u l=0.45u
CLOADO out_o 0 0.2p

.control
set num_threads=1
tran 0.5n 400n
meas tran out_s_high find v(out_s) at=90n
meas tran out_s_low find v(out_s) at=290n
let vdb_xn2s = v(out_s) - v(vneg)
let vdb_xp2s = v(vdd) - v(out_s)
let vdb_xn2o = v(out_o) - v(mid_no)
let vdb_xp2o = v(mid_po) - v(out_o)
meas tran vdb_xn2s_max max vdb_xn2s
meas tran vdb_xp2s_max max vdb_xp2s
meas tran vdb_xn2o_max max vdb_xn2o
meas tran vdb_xp2o_max max vdb_xp2o
meas tran vdb_xn2o_settled find vdb_xn2o at=90n
meas tran vdb_xp2o_settled find vdb_xp2o at=290n
.endc
.end
