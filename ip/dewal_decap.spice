* Supply decoupling from vdd to the buffer's return, damped through the tie ground
.subckt dewal_decap vdd vss_buf vss

* STRAIGHT DECOUPLING
* Four 7.5 pF plates make the 30 pF that holds S21 in a package. Each is a strip as wide as
* the buffer above it, and stays under the kit's 8 pF and 5625 um2 for one MIM.
XCm0 vdd vss_buf cap_cmim w=142u l=35.3u     ; 7.53 pF, the four are 1.1 ohm at 5 GHz
XCm1 vdd vss_buf cap_cmim w=142u l=35.3u
XCm2 vdd vss_buf cap_cmim w=142u l=35.3u
XCm3 vdd vss_buf cap_cmim w=142u l=35.3u

* DAMPING
* The 30 pF and the 1.3 nH of supply and ground leads resonate near 0.8 GHz with a Q near 25.
* The second section returns to vss, the ground of the substrate ties, and not to vss_buf. In the
* package its 6 ohm then also damps the tie ground's own lead, which resonates with the substrate's
* junction and wire capacitance inside the band and, left alone, turns S11 positive and S21 below
* 6 dB at ss_hot. Its path from vss_buf to vss crosses 30 and 22.6 pF in series and 6 ohm, a Q near 1
* at the 1.8 GHz loop resonance.
XCd0 mid vss cap_cmim w=110u l=45.5u         ; 7.52 pF, the three make 22.6 pF
XCd1 mid vss cap_cmim w=110u l=45.5u
XCd2 mid vss cap_cmim w=110u l=45.5u
* The damping resistor is two 75 um strips in parallel, drawn one under the other, because 150 um is wider than the section.
XRd0 vdd mid vss rppd w=75u l=2u             ; 3.9 ohm with XRd1, Mu at ff_cold on a 0.3 nH lead against S21 at ss_hot; rppd keeps it within 3% over temperature
XRd1 vdd mid vss rppd w=75u l=2u
.ends dewal_decap
