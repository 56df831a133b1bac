* Cascode input stage with shunt feedback Rf-Cf
.subckt dewal_input rfin lg_in g1 s1 d2 vb1 vcas vss

* INPUT COUPLING AND GATE BIAS
XCin rfin lg_in cap_cmim w=57.5u l=57.5u        ; 4.94 pF, 13 ohm at 2.44 GHz; at 1.94 pF the packaged band's S11 is -6.5 dB at ss_hot
XRg vb1 g1 vss rppd w=0.5u l=9.5u               ; 5 kohm, keeps the gate time constant near 50 ns with Cf's Miller term

* M1
* The RF model puts about 40 ohm of gate resistance in every instance whatever its
* finger count, so M1 is ten cells of ten fingers rather than one device.
XM1_0 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1   ; 100 fingers at 67 uA, 6.9 mA, gm/ID 11 at 17 uA/um (build/gmid/nmos_l0.13.csv)
XM1_1 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_2 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_3 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_4 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_5 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_6 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_7 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_8 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM1_9 d1 g1 s1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1

* M2
XM2_0 d2 vcas d1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1  ; 30 fingers at 58 uA/um, gm/ID 7; each finger's drain loads d2, where 50 fF costs 1.5 dB at ss_hot
XM2_1 d2 vcas d1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1
XM2_2 d2 vcas d1 vss sg13_lv_nmos w=40u l=0.13u ng=10 rfmode=1

* VB1 REPLICA
* It sits beside M1 to share M1's gradients and temperature, and P11 in dewal_bias feeds it.
* The M2 finger above holds the replica at M1's Vds. A plain diode sits up to 0.35 V higher,
* and the short channel then leaves M1 10 to 20% below 60 replica currents.
XM1r r1 vb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; three quarters of an M1 finger at 50 uA, so M1 runs at 67 uA a finger
XM2r vb1 vcas r1 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; a quarter M2 finger at 50 uA/um, near M2's 58

* SHUNT FEEDBACK
XCf d2 fb cap_cmim w=34.5u l=34.5u              ; 1.79 pF, blocks the d2 level from the gate
XRf fb g1 vss rppd w=1u l=4.9u                  ; 1.34 kohm, Miller resistance flattens the input Q across the band and holds S11 where the gain is highest
.ends dewal_input
