* dewal_core with the BAND pin, the band block's ground terminals and the range nets it shares
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf band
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
X30 xband_band_b band vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X31 xband_bon xband_band_b vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X32 xband_xr xband_bon vss_buf vss sg13_lv_nmos w=28u l=0.13u pre_layout=0 rfmode=1
X33 xband_xr vss vss rppd l=38.6u w=0.5u
X34 fb vss vss rppd l=38.6u w=0.5u
X35 fc vss vss rppd l=38.6u w=0.5u
.ends dewal_core
