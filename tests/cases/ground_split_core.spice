* dewal_core, a small stand-in for the extracted netlist with one element or two of every ground group
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg
X0 xinput_d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X1 d2 vcas xinput_d1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X2 vdd xbuffer_g3s xbuffer_s3 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X3 xbuffer_s3 vbn vss vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X4 vss vbn xbuffer_s3 vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X5 vbn vss cap_cmim l=36.5u w=36.5u
X6 vbn vss cap_cmim l=36u w=36u
X7 vbn vbn vss vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
X8 vsf vss cap_cmim l=36u w=36u
X9 xrange_fe xrange_on vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X10 vss xrange_fb vss rppd l=38.6u w=0.5u
X11 xinput_r1 vb1 vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
X12 vcas vss cap_cmim l=52u w=52u
X13 xbias_ra xbias_vgn vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X14 xbias_sb vss vss rppd l=11u w=2u
X15 vss vss vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.41848n ps=2.78075m w=4u l=0.13u pre_layout=0
X16 vb1 xbias_vbp vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X17 d2 ld vss rppd l=1.15u w=10u
X18 rfout xbuffer_s3 cap_cmim l=72.9u w=72.9u
Cw0 d2 vss 2.4e-14
Cw1 d2 g1 7.0e-16
Rfloat0 net_1 0 1e15
.ends dewal_core
