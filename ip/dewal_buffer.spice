* Source-follower output buffer, AC-coupled at the gate and the output
.subckt dewal_buffer d2 rfout vsf vbn vdd vss vss_buf

* GATE COUPLING AND BIAS
XCbg d2 g3 cap_cmim w=44.7u l=44.7u       ; 3.0 pF, 0.4 dB divider with the gate at 5 GHz
XRbg vsf g3 vss rppd w=1u l=30.8u         ; 8 kohm, 26 ns with C_bg so the gate settles in 0.25 us

* FOLLOWER
* The capacitive load at s3 gives the gate a negative real part in the band
* (-6 ohm at d2 near 4.5 GHz once the model's gate resistance is taken out). The
* stopper keeps Re(Zin) positive without relying on that resistance.
XRst g3 g3s vss rsil w=4u l=10.2u         ; 20 ohm gate stopper, costs 0.25 dB at 5 GHz
* M3 is three cells of ten fingers. Every rfmode instance carries its own 40 ohm
* of gate resistance, and a smaller M3 keeps its Cgd off d2, where each 100 fF
* costs about 1 dB at 5 GHz.
XM3_0 vdd g3s s3 vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1   ; 150 um at 70 uA/um, gm/ID 6.5 (build/gmid/nmos_l0.13.csv)
XM3_1 vdd g3s s3 vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1
XM3_2 vdd g3s s3 vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1

* SINK
* The sink returns on vss_buf, apart from the input stage's ground, and its body stays on vss.
XM4 s3 vbn vss_buf vss sg13_lv_nmos w=700u l=0.26u ng=70    ; 70 fingers of 10 um, the vbn unit at half its density, 10.5 mA with Vdsat low enough for 0.1 V of margin at ss_hot

* The output swing reaches vbn through Cgd of M4 and modulates the sink, which
* cost 0.7 dB of gain. Decouple vbn here, to M4's own source, to hold Vgs still at RF.
XCbn vbn vss_buf cap_cmim w=36.5u l=36.5u     ; 2.0 pF against about 150 fF of Cgd

* OUTPUT COUPLING
* C_bo also sets |S22| at 0.1 GHz, which bounds the amplifier's Mu there. With
* 5 pF Mu fell to 1.01, so C_bo is larger than the band alone needs.
XCbo bo s3 cap_cmim w=72.9u l=72.9u       ; 8.0 pF, 6 ohm at 3.1 GHz

* BACK TERMINATION
* The follower alone shows 9 to 17 ohm, and in a package the high range's loop through the tie
* ground then closes near 4.9 GHz. rppd, not rsil: rsil spans 14 to 28 ohm over the corners, low
* at ff_cold where Mu needs the resistance and high at ss_hot where the gain is scarce.
XRbt bo rfout vss rppd w=20u l=1.3u      ; 20.4 ohm (18.8 to 22.1), S22 near -10 dB at ff_cold and Mu 1.05 in the package
.ends dewal_buffer
