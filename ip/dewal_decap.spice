* Supply decoupling from vdd to the buffer's return, with its lead resonance damped
.subckt dewal_decap vdd vss_buf vss

* STRAIGHT DECOUPLING
* Four 7.5 pF plates make the 30 pF that holds S21 in a package. Each is a strip as wide as
* the buffer above it, and stays under the kit's 8 pF and 5625 um2 for one MIM.
XCm0 vdd vss_buf cap_cmim w=142u l=35.3u     ; 7.53 pF, the four are 1.1 ohm at 5 GHz
XCm1 vdd vss_buf cap_cmim w=142u l=35.3u
XCm2 vdd vss_buf cap_cmim w=142u l=35.3u
XCm3 vdd vss_buf cap_cmim w=142u l=35.3u

* DAMPING
* The 30 pF and the 1.3 nH of supply and ground leads resonate near 0.8 GHz with a Q near 25
* (164 ohm at tt). A second section of three quarters of the straight capacitance behind a
* resistor near twice sqrt(L/C) holds the peak to 17 to 19 ohm at every corner, under three
* times sqrt(L/C). The resistor's body sits on the substrate, so it needs vss.
XCd0 mid vss_buf cap_cmim w=110u l=45.5u     ; 7.52 pF, the three make 22.6 pF
XCd1 mid vss_buf cap_cmim w=110u l=45.5u
XCd2 mid vss_buf cap_cmim w=110u l=45.5u
XRd vdd mid vss rppd w=50u l=2u              ; 11.8 ohm; rppd, because rsil moves 45% between -40 and 105 C and the peak with it
.ends dewal_decap
