* dewal_core, a small stand-in for the extracted netlist
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf band
X0 d2 vcas xinput_d1 vss sg13_lv_nmos w=4u l=0.13u rfmode=1
X1 d2 xbuffer_g3 cap_cmim l=44.7u w=44.7u
X2 vsf xbuffer_g3 vss rppd l=30.8u w=1u
X3 xbuffer_g3 xbuffer_g3s vss rsil l=10.2u w=4u
X4 vdd xbuffer_g3s xbuffer_s3 vss sg13_lv_nmos w=5u l=0.13u rfmode=1
X5 xbuffer_bo xbuffer_s3 cap_cmim l=72.9u w=72.9u
X7 xbuffer_bo rfout vss rppd l=1.1u w=20u
X6 d2 ld vss rppd l=1.15u w=10u
X8 d2 xband_xr cap_cmim l=11.5u w=11.5u
Cw0 d2 g1 7.0e-16
Cw1 xbuffer_g3 d2 2.0e-16
Cw2 d2 xbuffer_bo 1.0e-17
Rfloat0 net_1 0 1e15
.ends dewal_core
