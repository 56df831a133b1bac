* Gain-range switch: Rf_lo feedback and R_sh shunt brought in by LOWG
.subckt dewal_range d2 g1 lowg vdd vss vss_buf fa fb

* LOWG BUFFER
XMin_p lowg_b lowg vdd vdd sg13_lv_pmos w=2u l=0.13u
XMin_n lowg_b lowg vss vss sg13_lv_nmos w=1u l=0.13u
XMdrv_p on lowg_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       ; drives 52 um of switch gate in under 1 ns
XMdrv_n on lowg_b vss vss sg13_lv_nmos w=4u l=0.13u

* LOW-RANGE FEEDBACK
XCs1 d2 fa cap_cmim w=19.3u l=19.3u                             ; 0.56 pF, 70 ohm at 4 GHz beside Rf_lo
XRflo fa fb vss rppd w=1u l=2.5u                                ; 712 ohm with contacts, more of the step is left to R_sh, which tracks R_L
XMsw1 fb on fc vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1     ; 45 ohm at ss_hot, 6% of Rf_lo
XCs2 g1 fc cap_cmim w=26u l=26u                                 ; 1 pF, bottom plate on the switch side

* LOAD SHUNT
XCs3 d2 fd cap_cmim w=26u l=26u                                 ; 1.0 pF, 39 ohm at 4 GHz in series with R_sh, narrows the step's spread over corners and leads
XRsh fd fe vss rppd w=20u l=4.2u                                ; 58 ohm, rppd like R_L so the step tracks
* Msw2 returns the shunt current to vss_buf, so it closes through the straight decoupling and
* the load and stays off the tie ground's lead. The low range then rises with the high range at short leads.
XMsw2 fe on vss_buf vss sg13_lv_nmos w=32u l=0.13u ng=8 rfmode=1 ; 28 ohm at ss_hot, kept small because its off capacitance loads d2

* SWITCH TERMINAL BIAS
XRsw1 fb vss vss rppd w=0.5u l=38.6u                            ; 20 kohm, holds the switch terminals at VSS
XRsw2 fc vss vss rppd w=0.5u l=38.6u
XRsw3 fe vss vss rppd w=0.5u l=38.6u
.ends dewal_range
