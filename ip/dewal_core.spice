* Dewal core: the five blocks as drawn
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg
Xbias vdd vss vb1 vcas vbn vsf dewal_bias
Xinput rfin lg_in g1 s1 d2 vb1 vcas vss dewal_input
Xload d2 ld vss dewal_load
Xbuffer d2 rfout vsf vbn vdd vss dewal_buffer
Xrange d2 g1 lowg vdd vss dewal_range

* ESTIMATED WIRE LOADS
XCw_d2 d2 vss cparasitic c=30f                  ; 150 um of Metal3 from the cascode to buffer, Rf and range
XCw_g1 g1 vss cparasitic c=25f                  ; gate bus of M1 and the Rf, R_G and C_s2 ends
XCw_s1 s1 vss cparasitic c=20f                  ; wide source strap to the Ls pad
XCw_rfout rfout vss cparasitic c=25f            ; C_bo to the output pad
.ends dewal_core
