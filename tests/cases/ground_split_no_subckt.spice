* dewal_core lines without their .subckt card
X0 xinput_d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1
X3 xbuffer_s3 vbn vss vss sg13_lv_nmos w=10u l=0.26u pre_layout=0
.ends dewal_core
