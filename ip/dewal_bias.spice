.subckt dewal_bias vdd vss vb1 vcas vbn vsf

* PMOS MIRROR
* Every branch is made of one 50 uA unit repeated.
XPa1 vgn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4   ; gm/ID 7.6 at L=1, 2.5 uA/um, Vdsat 0.23 V (build/gmid/pmos_l1.csv)
XPa2 vgn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XPb1 vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XPb2 vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XP11 vb1 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4   ; feeds the vb1 replica in dewal_input

* BETA MULTIPLIER
* Ma is one M1 finger at M1's own density, so gm*R of the pair carries over to M1 and R_L.
* Its cascode at vcas gives it M1's Vds and makes its Vds follow VDD like Mb's, which
* takes most of the supply dependence out of the short-channel pair.
XMa ra vgn vss vss sg13_lv_nmos w=4u l=0.13u ng=1    ; gm/ID 9.7 at L=0.13, 25 uA/um (build/gmid/nmos_l0.13.csv)
XMca vgn vcas ra vss sg13_lv_nmos w=4u l=0.13u ng=1  ; M2 finger
XMb1 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1   ; K = 8, 0.145 V across Rb at tt
XMb2 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb3 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb4 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb5 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb6 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb7 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XMb8 vbp vgn sb vss sg13_lv_nmos w=4u l=0.13u ng=1
XRb sb vss vss rppd w=2u l=11u                       ; 1.45 kohm, 100 uA per branch at tt

* START-UP
* At zero current vbn is low, so Ms1 pulls start close to VDD and Ms3 drives current from
* vbp into vgn. Once vbn is up, Ms2 draws start down to VDD - Vsg(Ms1), which lies below
* vbp and vgn, and Ms3 is off by 0.4 V or more at every corner.
XMs1 start start vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; 7 uA diode, Vsg 0.64 V at tt
XMs2 start vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1   ; 7 uA at tt, the only running cost
XMs3 vbp start vgn vss sg13_lv_nmos w=1u l=0.13u ng=1  ; strong enough to leave zero state in 0.2 us at ss_cold

* VBN REPLICA
XP41 vbn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XP42 vbn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XP43 vbn vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XM4r vbn vbn vss vss sg13_lv_nmos w=10u l=0.26u ng=1  ; one M4 finger at 150 uA

* VCAS AND VSF
* Both sit one I*R drop below VDD, which shares the headroom at 1.08 V between M1 and M2.
* The sinks hang on vbn and never on vgn. vgn can rise to VDD, and a sink on it would then
* pull vcas down, starve Ma and hold the generator in that state.
XMcs vcas vbn vss vss sg13_lv_nmos w=1u l=0.26u ng=1   ; 29 uA at tt, M4 finger density
XRcs vdd vcas vss rppd w=1u l=4u                       ; 1.1 kohm, 30 mV at tt, so M1 keeps 0.1 V beyond Vdsat at ss_hot
XMfs vsf vbn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
XRfs vdd vsf vss rppd w=1u l=4u                       ; 1.1 kohm, 30 mV at tt, keeps M3 high for M4 headroom

* DECOUPLING
* Every bottom plate (minus) is on vss, which shorts its parasitic.
XCb1 vb1 vss cap_cmim w=36u l=36u                      ; 1.9 pF, 2 ns with the replica
XCcas vcas vss cap_cmim w=52u l=52u                    ; 4.1 pF, 10 ohm at 4 GHz against M2's Cgd
XCbn vbn vss cap_cmim w=36u l=36u                      ; 1.9 pF
XCsf vsf vss cap_cmim w=36u l=36u                      ; 1.9 pF, far end of R_bg
.ends dewal_bias
