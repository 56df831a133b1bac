* Dewal S-parameters in both gain ranges
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

.param lowg_on=0
.param band_on=0

* SUPPLY AND RANGE PIN
Vdd VDD 0 {vdd}
Vlowg lowg_drive 0 {lowg_on*vdd}
Rlowg lowg_drive LOWG 1k
Vband band_drive 0 {band_on*vdd}
Rband band_drive BAND 1k

* DUT WITH 50 OHM PORTS
Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND dewal
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
* wrs2p takes the reference resistance from a vector named Rbase
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p sp_hi.s2p

alterparam lowg_on=1
reset
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p sp_lo.s2p
.endc
.end
