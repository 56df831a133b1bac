* Dewal macro: core, off-core coils and pads
.subckt dewal RFIN RFOUT VDD VSS VSS_RF LOWG VSS_BUF BAND
Xcore VDD VSS RFIN lg_in g1 s1 ld RFOUT LOWG VSS_BUF BAND dewal_core

* OFF-CORE COILS
XLg lg_in g1 ind_q10 l=2.46n                     ; tunes C_in and Cgs to the band centre
XLs s1 VSS_RF ind_q10 l=0.2n                     ; omega_T*Ls sets the real part of the match, with Rf's Miller share; the larger C_in leaves the match room to trade for S21
XLload ld VDD ind_q10 l=5n                       ; resonates with the 0.34 pF at d2 near 3.8 GHz

* PADS
XCpad_in RFIN VSS cparasitic c=150f
XCpad_out RFOUT VSS cparasitic c=150f
.ends dewal
