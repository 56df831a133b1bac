* 2.4 GHz band: output resonator at d2 and the band's feedback elements, brought in by BAND
* BAND high selects 2.4 to 2.4835 GHz. With BAND low every switch is off and the block
* adds only its off capacitance: the resonator's at d2, the feedback switches' at fa and fb,
* which float with d2 through C_s1 in the high range.
.subckt dewal_band d2 fa fb fc band vdd vss vss_buf

* BAND BUFFER
XMin_p band_b band vdd vdd sg13_lv_pmos w=2u l=0.13u
XMin_n band_b band vss vss sg13_lv_nmos w=1u l=0.13u
XMdrv_p bon band_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       ; drives 34 um of switch gate in under 1 ns, as the LOWG buffer
XMdrv_n bon band_b vss vss sg13_lv_nmos w=4u l=0.13u

* OUTPUT RESONATOR
XCres d2 xr cap_cmim w=11.5u l=11.5u                             ; 0.2 pF, with the load coil and d2's 0.34 pF moves the load's peak toward 2.44 GHz; larger costs more S21 through the switch's off capacitance
* The switch returns to vss_buf, as the range shunt does, so the resonator's current closes
* through the straight decoupling and the load coil and stays off the tie ground's lead.
XMres xr bon vss_buf vss sg13_lv_nmos w=28u l=0.13u ng=4 rfmode=1 ; 33 ohm at ss_hot, a tenth of C_res at 2.44 GHz; off, 20 fF, 19 fF in series with C_res at d2 (at most 25)
XRres xr vss vss rppd w=0.5u l=38.6u                             ; 20 kohm, holds the switch terminal at VSS

* LOW-RANGE FEEDBACK IN THE BAND
* Across Rf_lo: with LOWG high too, the feedback resistance falls from 712 to about 430 ohm, which
* brings the step at 2.44 GHz from 7.7 dB into the 8 to 12 dB window and matches the low range.
XRp fa yp vss rppd w=1u l=0.7u                                  ; 250 ohm, width as Rf_lo so the two track
XMp yp bon fb vss sg13_lv_nmos w=4u l=0.13u rfmode=1            ; 200 ohm at ss_hot; kept small, its junctions at fa and fb load d2 through C_s1

* HIGH-RANGE FEEDBACK IN THE BAND
* Across Msw1, so the Rf_lo path feeds back with LOWG low too: 5 kohm beside Rf brings the
* high range's S11 in the band below -9 dB at ss_hot for 0.4 dB of its S21.
XMh fb bon zh vss sg13_lv_nmos w=2u l=0.13u                     ; 470 ohm at ss_hot, a tenth of R_h
XRh zh fc vss rppd w=0.5u l=9.5u                                 ; 5 kohm
.ends dewal_band
