* dewal_core with an NMOS on vss that belongs to no ground group
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg
X0 xinput_d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X3 xbuffer_s3 vbn vss vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X5 vbn vss cap_cmim l=36.5u w=36.5u
X9 xmystery_a xmystery_b vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
.ends dewal_core
