* Dewal in its package: S-parameters and noise figure in both gain ranges, in the main band and the 2.4 GHz band
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

.param lowg_on=0
.param band_on=0

* BOARD SUPPLY, RANGE AND BAND PINS
Vdd vdd_board 0 {vdd}
Vlowg lowg_drive 0 {lowg_on*vdd}
Rlowg lowg_drive LOWG 1k
Vband band_drive 0 {band_on*vdd}
Rband band_drive BAND 1k

* PACKAGE
* QFN with an exposed paddle. VDD comes by one bond wire from the decoupled board supply.
* Every core ground pin but VSS_RF goes by downbonds to the paddle, which is node 0, with
* ground_l and ground_r the effective lead of one pin, mutuals included. VSS carries the
* substrate ties and VSS_BUF the buffer's return. VSS_RF's downbonds are part of Ls.
.param ground_l=0.3n ground_r=0.05
Lpkg_vdd vdd_board vdd_wire 1n
Rpkg_vdd vdd_wire VDD 0.2
Lpkg_vss VSS vss_wire {ground_l}
Rpkg_vss vss_wire 0 {ground_r}
Lpkg_vss_buf VSS_BUF vss_buf_wire {ground_l}
Rpkg_vss_buf vss_buf_wire 0 {ground_r}
Xdut RFIN RFOUT VDD VSS 0 LOWG VSS_BUF BAND dewal

* PORTS AT THE BOARD'S GROUND
* A port source holds a noiseless 50 ohm in every analysis, so .noise takes the source
* resistor's noise from Rsource, held at 290 K below, through Esource in series with port 1.
* Esource adds nothing to .sp, and port 2 stands for the noiseless load of the noise bench.
V1 port_in 0 dc 0 ac 1 portnum 1 z0 50
Esource port_in RFIN source_noise 0 1
Rsource source_noise 0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
* HIGH RANGE
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) v1 lin 39 3.1e9 5e9
setplot previous
wrdata noise_hi.txt inoise_spectrum
destroy all
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p wide_hi.s2p
destroy all
sp lin 381 3.1e9 5e9
let Rbase = 50
wrs2p fine_hi.s2p
destroy all

* LOW RANGE
alterparam lowg_on=1
reset
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) v1 lin 39 3.1e9 5e9
setplot previous
wrdata noise_lo.txt inoise_spectrum
destroy all
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p wide_lo.s2p
destroy all
sp lin 381 3.1e9 5e9
let Rbase = 50
wrs2p fine_lo.s2p
destroy all

* 2.4 GHZ BAND, HIGH RANGE
alterparam band_on=1
alterparam lowg_on=0
reset
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) v1 lin 18 2.4e9 2.485e9
setplot previous
wrdata band_noise_hi.txt inoise_spectrum
destroy all
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p band_wide_hi.s2p
destroy all
sp lin 18 2.4e9 2.485e9
let Rbase = 50
wrs2p band_fine_hi.s2p
destroy all

* 2.4 GHZ BAND, LOW RANGE
alterparam lowg_on=1
reset
sp lin 399 0.1e9 20e9
let Rbase = 50
wrs2p band_wide_lo.s2p
destroy all
sp lin 18 2.4e9 2.485e9
let Rbase = 50
wrs2p band_fine_lo.s2p
destroy all
.endc
.end
