* Stand-in for dsa_core in the sp64 deck, bit order 16-2-8-4: ideal resistive tees, and resistors of 1 mohm
* or 1 Tohm for the switches, set by the sign of their gate line.
* The shunt bits are steered pairs of paths here too, so every state is a product of matched pads. The 8 dB tee is
* built for 8.3 dB, so the RMS amplitude error reads sqrt(32 x 0.09 / 63) dB and the smallest step 0.2 dB.

.subckt ideal_tee A B VSS params: db=1
R1A A M {50 * (pwr(10, db / 20) - 1) / (pwr(10, db / 20) + 1)}
R1B M B {50 * (pwr(10, db / 20) - 1) / (pwr(10, db / 20) + 1)}
R2 M VSS {100 * pwr(10, db / 20) / (pwr(10, db / 10) - 1)}
.ends ideal_tee

.subckt dsa_core RFIN RFOUT VDD VSS S0P5 S1 T2R T2A T4R T4A T8R T8A T16R T16A
+ DAAC DAAD DABC DABD DBAC DBAD DBBC DBBD DCAC DCAD DCBC DCBD

* 0.5 dB bit, reference path while the line is low
R0P5R RFIN in_spdt r = {v(S0P5) < 0 ? 0.001 : 1e12}
R0P5A RFIN sh0p5_a r = {v(S0P5) > 0 ? 0.001 : 1e12}
XSH0P5 sh0p5_a sh0p5_b VSS ideal_tee db=0.5
R0P5B sh0p5_b in_spdt r = {v(S0P5) > 0 ? 0.001 : 1e12}

* spdt_in
RT16R in_spdt t16_ref r = {v(T16R) > 0 ? 0.001 : 1e12}
RT16A in_spdt t16_att r = {v(T16A) > 0 ? 0.001 : 1e12}
XT16 t16_att t16_out VSS ideal_tee db=16

* dpdt_a
RDAAC t16_ref t2_ref r = {v(DAAC) > 0 ? 0.001 : 1e12}
RDAAD t16_ref t2_att r = {v(DAAD) > 0 ? 0.001 : 1e12}
RDABC t16_out t2_ref r = {v(DABC) > 0 ? 0.001 : 1e12}
RDABD t16_out t2_att r = {v(DABD) > 0 ? 0.001 : 1e12}
XT2 t2_att t2_out VSS ideal_tee db=2

* dpdt_b
RDBAC t2_ref t8_ref r = {v(DBAC) > 0 ? 0.001 : 1e12}
RDBAD t2_ref t8_att r = {v(DBAD) > 0 ? 0.001 : 1e12}
RDBBC t2_out t8_ref r = {v(DBBC) > 0 ? 0.001 : 1e12}
RDBBD t2_out t8_att r = {v(DBBD) > 0 ? 0.001 : 1e12}
XT8 t8_att t8_out VSS ideal_tee db=8.3

* dpdt_c
RDCAC t8_ref t4_ref r = {v(DCAC) > 0 ? 0.001 : 1e12}
RDCAD t8_ref t4_att r = {v(DCAD) > 0 ? 0.001 : 1e12}
RDCBC t8_out t4_ref r = {v(DCBC) > 0 ? 0.001 : 1e12}
RDCBD t8_out t4_att r = {v(DCBD) > 0 ? 0.001 : 1e12}
XT4 t4_att t4_out VSS ideal_tee db=4

* spdt_out
RT4R t4_ref out_spdt r = {v(T4R) > 0 ? 0.001 : 1e12}
RT4A t4_out out_spdt r = {v(T4A) > 0 ? 0.001 : 1e12}

* 1 dB bit
R1R out_spdt RFOUT r = {v(S1) < 0 ? 0.001 : 1e12}
R1A out_spdt sh1_a r = {v(S1) > 0 ? 0.001 : 1e12}
XSH1 sh1_a sh1_b VSS ideal_tee db=1
R1B sh1_b RFOUT r = {v(S1) > 0 ? 0.001 : 1e12}
.ends dsa_core
