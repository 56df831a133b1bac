* Dewal start-up: input-stage current after a supply ramp, idle supply current in both ranges and both bands
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

* SUPPLY
Vdd VDD 0 pwl(0 0 0.1u {vdd})
Vvss VSS 0 0

* RF PORTS
Rsource RFIN 0 50
Rload RFOUT 0 50

* RANGE AND BAND PINS
* High range through the settling run, then LOWG rises at 5 us for the low-range window.
* BAND rises at 7 us with LOWG still high, and LOWG falls at 8 us for the band's high range.
Vlowg lowg_drive 0 pwl(0 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0)
Rlowg lowg_drive LOWG 1k
Vband band_drive 0 pwl(0 0 7u 0 7.001u {vdd})
Rband band_drive BAND 1k

* DUT WITH THE INPUT-STAGE AMMETER IN THE VSS_RF RETURN
Xdut RFIN RFOUT VDD VSS VSS_RF LOWG VSS BAND dewal
Vid1 VSS_RF 0 0

* With the default chgtol, half of the mismatch samples stopped on the LOWG edge
* with a time step too small.
.options method=gear reltol=1e-4 chgtol=1e-16
.save i(Vid1) i(Vdd)

.control
set numdgt=12
tran 1n 9u 0 5n
let run_end = vecmax(time)

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(Vid1) i(Vdd)

* HIGH RANGE
meas tran id1_mean avg i(Vid1) from=4.5u to=5u
meas tran idd_high avg i(Vdd) from=4.5u to=5u
let id1_final_ma = id1_mean*1e3

* A bias that never started has no final value to settle to, so it gets the run length.
* Otherwise take the first sample after the last one that is off by more than 3%.
let settle_us = 9
if id1_mean >= 1e-3
  let id1_error = abs(i(Vid1)/id1_mean - 1)
  let last_out = vecmax(time*(id1_error gt 0.03)*(time le 5u))
  let after = time gt last_out
  let settle_us = 1e6*vecmin(time*after + run_end*(1 - after))
end

* LOW RANGE
* The switch charge on g1 has decayed about 0.6 us after the edge.
meas tran idd_low avg i(Vdd) from=6.5u to=7u
let idd_ma = -1e3*idd_high
if -idd_low > -idd_high
  let idd_ma = -1e3*idd_low
end

* 2.4 GHZ BAND
* The supply current settles to 0.01% within 0.25 us of these edges at tt, so each window starts
* 0.5 us after its edge.
meas tran idd_band_low avg i(Vdd) from=7.5u to=8u
meas tran idd_band_high avg i(Vdd) from=8.5u to=9u
let band_idd_ma = -1e3*idd_band_high
if -idd_band_low > -idd_band_high
  let band_idd_ma = -1e3*idd_band_low
end

* A transient that stopped early would leave the windows past its end.
if run_end < 8.999u
  echo "Error: the transient stopped at $&run_end s"
else
  print settle_us
  print id1_final_ma
  print idd_ma
  print band_idd_ma
end
.endc
.end
