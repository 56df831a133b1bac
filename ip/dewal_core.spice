* Dewal core: the seven blocks as drawn
.subckt dewal_core vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf band
Xbias vdd vss vb1 vcas vbn vsf dewal_bias
Xinput rfin lg_in g1 s1 d2 vb1 vcas vss dewal_input
Xload d2 ld vss dewal_load
Xbuffer d2 rfout vsf vbn vdd vss vss_buf dewal_buffer
Xrange d2 g1 lowg vdd vss vss_buf fa fb dewal_range
Xband d2 fa fb lg_in g1 band vdd vss vss_buf dewal_band
Xdecap vdd vss_buf vss dewal_decap
.ends dewal_core
