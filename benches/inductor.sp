* inductor bench: L, Q and self-resonance of every inductor cell, Z at VSS and 1 A of AC into A
* The sweep to 2 THz steps by 2 GHz, and the post script reads the self-resonance where the
* reactance first turns capacitive, interpolated between points.
XIN in_a 0 0 ind_in
IIN 0 in_a dc 0 ac 1
XT2R t2_ref_a 0 0 ind_t2_ref
IT2R 0 t2_ref_a dc 0 ac 1
XT2A t2_att_a 0 0 ind_t2_att
IT2A 0 t2_att_a dc 0 ac 1
XT4R t4_ref_a 0 0 ind_t4_ref
IT4R 0 t4_ref_a dc 0 ac 1
XT4A t4_att_a 0 0 ind_t4_att
IT4A 0 t4_att_a dc 0 ac 1
XT8R t8_ref_a 0 0 ind_t8_ref
IT8R 0 t8_ref_a dc 0 ac 1
XT8A t8_att_a 0 0 ind_t8_att
IT8A 0 t8_att_a dc 0 ac 1
XT16R t16_ref_a 0 0 ind_t16_ref
IT16R 0 t16_ref_a dc 0 ac 1
XT16A t16_att_a 0 0 ind_t16_att
IT16A 0 t16_att_a dc 0 ac 1
XOUT out_a 0 0 ind_out
IOUT 0 out_a dc 0 ac 1

.control
set num_threads=1
ac lin 1 14g 14g
wrdata inductor_14g.txt v(in_a) v(t2_ref_a) v(t2_att_a) v(t4_ref_a) v(t4_att_a) v(t8_ref_a) v(t8_att_a) v(t16_ref_a) v(t16_att_a) v(out_a)
ac lin 1000 2g 2t
wrdata inductor_sweep.txt v(in_a) v(t2_ref_a) v(t2_att_a) v(t4_ref_a) v(t4_att_a) v(t8_ref_a) v(t8_att_a) v(t16_ref_a) v(t16_att_a) v(out_a)
.endc
.end
