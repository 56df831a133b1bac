* Dewal whole-circuit function: power-up, 4 GHz tone in each range
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

* 0.1 us supply ramp
Vdd VDD 0 pwl(0 0 0.1u {vdd})

* LOWG rises at 1.3 us with a 1 ns edge, through 1 kohm
Vlowg lowg_drive 0 pwl(0 0 1.3u 0 1.301u {vdd})
Rlowg lowg_drive LOWG 1k

* BAND held low
.param band_on=0
Vband band_drive 0 {band_on*vdd}
Rband band_drive BAND 1k

* TONE WINDOWS
* -30 dBm available from 50 ohm is 20 mV of EMF. Each window is 40 periods:
* a second source of opposite sign starts exactly 40 periods later and cancels
* the first, so the solver takes fine steps only while a tone is on. The RF
* networks settle within a nanosecond, so 20 periods are left to settle. The
* 2 ns step limit keeps the solver from stepping over a whole window.
Vtone_hi_on source mid1 dc 0 sin(0 20m 4e9 1.2u)
Vtone_hi_off mid1 mid2 dc 0 sin(0 -20m 4e9 1.21u)
Vtone_lo_on mid2 mid3 dc 0 sin(0 20m 4e9 1.8u)
Vtone_lo_off mid3 0 dc 0 sin(0 -20m 4e9 1.81u)
Rsource source RFIN 50

Xdut RFIN RFOUT VDD 0 0 LOWG 0 BAND dewal
Rload RFOUT 0 50

* The LOWG edge needs a tighter charge tolerance, as in the startup bench.
.options method=gear reltol=1e-4 chgtol=1e-16
.save v(RFOUT) v(source)

.control
tran 10p 1.811u 0 2n

* DFT AT 4 GHZ OVER THE LAST 20 PERIODS OF EACH WINDOW
let out_cos = v(RFOUT)*cos(2*pi*4e9*time)
let out_sin = v(RFOUT)*sin(2*pi*4e9*time)
let src_cos = v(source)*cos(2*pi*4e9*time)
let src_sin = v(source)*sin(2*pi*4e9*time)
meas tran hi_out_cos integ out_cos from=1.205u to=1.21u
meas tran hi_out_sin integ out_sin from=1.205u to=1.21u
meas tran hi_src_cos integ src_cos from=1.205u to=1.21u
meas tran hi_src_sin integ src_sin from=1.205u to=1.21u
meas tran lo_out_cos integ out_cos from=1.805u to=1.81u
meas tran lo_out_sin integ out_sin from=1.805u to=1.81u
meas tran lo_src_cos integ src_cos from=1.805u to=1.81u
meas tran lo_src_sin integ src_sin from=1.805u to=1.81u

* transducer gain: output amplitude over half the EMF
let gain_hi = 20*log10(2*sqrt(hi_out_cos^2 + hi_out_sin^2)/sqrt(hi_src_cos^2 + hi_src_sin^2))
let gain_lo = 20*log10(2*sqrt(lo_out_cos^2 + lo_out_sin^2)/sqrt(lo_src_cos^2 + lo_src_sin^2))
let drop = gain_hi - gain_lo
echo "gain_hi_db = $&gain_hi"
echo "gain_lo_db = $&gain_lo"
echo "drop_db = $&drop"
.endc
.end
