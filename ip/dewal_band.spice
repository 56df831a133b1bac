* 2.4 GHz band: output resonator, low-range feedback and input coil boost, brought in by BAND
* With BAND low every switch is off and the block adds only off capacitance: the resonator's at d2,
* XMp's at fa and fb (which float with d2 through C_s1 in the high range), XMl's at lg_in and g1.
.subckt dewal_band d2 fa fb lg_in g1 band vdd vss vss_buf

* BAND BUFFER
XMin_p band_b band vdd vdd sg13_lv_pmos w=2u l=0.13u
XMin_n band_b band vss vss sg13_lv_nmos w=1u l=0.13u
XMdrv_p bon band_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       ; 91 um of switch gate settles within a few ns, far inside the 0.5 us before the band's window
XMdrv_n bon band_b vss vss sg13_lv_nmos w=4u l=0.13u

* OUTPUT RESONATOR
XCres d2 xr cap_cmim w=8.2u l=8.2u                               ; 0.1 pF, lifts the load toward 2.44 GHz; each 0.05 pF more costs 0.12 dB of the package's main-band S21 at ss_hot
* The switch returns to vss_buf, as the range shunt does, so the resonator's current closes
* through the straight decoupling and the load coil and stays off the tie ground's lead.
XMres xr bon vss_buf vss sg13_lv_nmos w=15u l=0.13u ng=4 rfmode=1 ; 63 ohm at ss_hot, a tenth of C_res at 2.44 GHz; off, 11 fF, 10 fF at d2 in series with C_res
XRres xr vss vss rppd w=0.5u l=38.6u                             ; 20 kohm, holds the switch terminal at VSS

* LOW-RANGE FEEDBACK
* Across Rf_lo, so it acts only with LOWG high too: the feedback falls from 712 to about 300 ohm,
* which lifts the step at 2.44 GHz from 7.7 dB into the window and matches the low range.
XRp fa yp vss rppd w=1u l=0.7u                                  ; 250 ohm, Rf_lo's width so the two track
XMp yp bon fb vss sg13_lv_nmos w=4u l=0.13u rfmode=1            ; 235 ohm at ss_hot; small, because its junctions load d2 through C_s1

* INPUT COIL BOOST
* 0.5 pF across Lg raises its reactance at 2.44 GHz by about 40%, which cancels most of the
* input's capacitive part in the band. Both plates are blocked, so the switch sits at VSS.
XCl1 lg_in za cap_cmim w=26u l=26u                               ; 1 pF
XMl za bon zb vss sg13_lv_nmos w=72u l=0.13u ng=8 rfmode=1       ; 13 ohm at ss_hot, a tenth of the 0.5 pF at 2.44 GHz
XCl2 zb g1 cap_cmim w=26u l=26u                                  ; 1 pF
XRza za vss vss rppd w=0.5u l=38.6u                              ; 20 kohm, holds the switch terminals at VSS
XRzb zb vss vss rppd w=0.5u l=38.6u
.ends dewal_band
