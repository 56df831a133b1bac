* dewal_core with the buffer's own ground pin and its decoupling block, a small stand-in
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf
X0 xinput_d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X3 xbuffer_s3 vbn vss_buf vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X5 vbn vss_buf cap_cmim l=36.5u w=36.5u
X6 vbn vss cap_cmim l=36u w=36u
X7 vbn vbn vss vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X20 vdd vss_buf cap_cmim l=100u w=100u
X21 vdd xdecap_m cap_cmim l=100u w=100u
X22 xdecap_m vss_buf vss rsil l=2u w=4u
X15 vss vss vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.41848n ps=2.78075m w=4u l=0.13u pre_layout=0
Cw0 vss_buf vss 5.0e-15
.ends dewal_core
