* Dewal noise figure in both gain ranges, and in the high range of the 2.4 GHz band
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

* SOURCE AND LOAD
* Rsource is moved to 290 K below at every corner and the load is noiseless, so
* the figure is the amplifier's own. After .noise the current plot is the
* integrated one, so each wrdata goes back to the spectrum first.
Vsource source 0 dc 0 ac 1
Rsource source RFIN 50
Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND dewal
Rload RFOUT 0 50 noisy=0

.control
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) vsource lin 39 3.1e9 5e9
setplot previous
wrdata noise_hi.txt inoise_spectrum

alterparam lowg_on=1
reset
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) vsource lin 39 3.1e9 5e9
setplot previous
wrdata noise_lo.txt inoise_spectrum

* 2.4 GHZ BAND, HIGH RANGE
alterparam band_on=1
alterparam lowg_on=0
reset
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(RFOUT) vsource lin 18 2.4e9 2.485e9
setplot previous
wrdata band_noise_hi.txt inoise_spectrum
.endc
.end
