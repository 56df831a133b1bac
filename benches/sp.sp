* Dewal S-parameters in both gain ranges, in the main band and the 2.4 GHz band
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

.param lowg_on=0
.param band_on=0

* SUPPLY, RANGE AND BAND PINS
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

* 2.4 GHZ BAND
* The wide sweep gives Mu, and 18 points in 5 MHz steps cover 2.4 to 2.485 GHz.
alterparam band_on=1
alterparam lowg_on=0
reset
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p band_wide_hi.s2p
sp lin 18 2.4e9 2.485e9
let Rbase = 50
wrs2p band_fine_hi.s2p

alterparam lowg_on=1
reset
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p band_wide_lo.s2p
sp lin 18 2.4e9 2.485e9
let Rbase = 50
wrs2p band_fine_lo.s2p
.endc
.end
