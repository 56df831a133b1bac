* Dewal whole-circuit function in the 2.4 GHz band: power-up, BAND edge, 2.44 GHz tone in the high range
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

* 0.1 us supply ramp
Vdd VDD 0 pwl(0 0 0.1u {vdd})

* RANGE AND BAND PINS
* High range throughout. BAND rises at 1 us with a 1 ns edge, through 1 kohm.
Vlowg lowg_drive 0 0
Rlowg lowg_drive LOWG 1k
Vband band_drive 0 pwl(0 0 1u 0 1.001u {vdd})
Rband band_drive BAND 1k

* TONE WINDOW
* -30 dBm available from 50 ohm is 20 mV of EMF. The tone starts 0.5 us after the BAND edge,
* 20 periods are left to settle and the gain is taken over the next 20. The run ends just after,
* so only the window needs fine steps. The 2 ns step limit keeps the solver from stepping over
* the window, as in the function bench.
Vtone source 0 dc 0 sin(0 20m 2.44e9 1.5u)
Rsource source RFIN 50

Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND dewal
Rload RFOUT 0 50

* chgtol as in the startup and function benches, whose LOWG edges stopped the solver without it
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(RFOUT) v(source)

.control
* Periods 20 to 40 of 2.44 GHz run from 1.5081967 to 1.5163934 us
tran 10p 1.517u 0 2n

* DFT AT 2.44 GHZ OVER PERIODS 20 TO 40
let out_cos = v(RFOUT)*cos(2*pi*2.44e9*time)
let out_sin = v(RFOUT)*sin(2*pi*2.44e9*time)
let src_cos = v(source)*cos(2*pi*2.44e9*time)
let src_sin = v(source)*sin(2*pi*2.44e9*time)
meas tran band_out_cos integ out_cos from=1.5081967u to=1.5163934u
meas tran band_out_sin integ out_sin from=1.5081967u to=1.5163934u
meas tran band_src_cos integ src_cos from=1.5081967u to=1.5163934u
meas tran band_src_sin integ src_sin from=1.5081967u to=1.5163934u

* transducer gain: output amplitude over half the EMF
let band_gain = 20*log10(2*sqrt(band_out_cos^2 + band_out_sin^2)/sqrt(band_src_cos^2 + band_src_sin^2))
echo "band_gain_db = $&band_gain"
.endc
.end
