* 1.44 ohm series arms of a 0.5 dB pad: rppd and rsil resistance and model capacitance, tt
.lib cornerRES.lib res_typ

* DC RESISTANCE
VRPPD rppd_dc 0 dc 1m
XRPPD rppd_dc 0 0 rppd w=138.9u l=0.5u
VRSIL rsil_dc 0 dc 1m
XRSIL rsil_dc 0 0 rsil w=8.68u l=0.5u

* CAPACITANCE TO THE BODY
* Both ends are driven together, so the current into the body terminal is the whole arm's capacitance.
VRPPDAC rppd_ac 0 dc 0 ac 1
XRPPDAC rppd_ac rppd_ac rppd_body rppd w=138.9u l=0.5u
VRPPDBODY rppd_body 0 0
VRSILAC rsil_ac 0 dc 0 ac 1
XRSILAC rsil_ac rsil_ac rsil_body rsil w=8.68u l=0.5u
VRSILBODY rsil_body 0 0

.control
set num_threads=1
op
let rppd_ohm = -1m/vrppd#branch
let rsil_ohm = -1m/vrsil#branch
print rppd_ohm rsil_ohm
ac lin 1 16G 16G
let rppd_ff = 1e15*imag(vrppdbody#branch)/(2*pi*16e9)
let rsil_ff = 1e15*imag(vrsilbody#branch)/(2*pi*16e9)
print rppd_ff rsil_ff
.endc
.end
