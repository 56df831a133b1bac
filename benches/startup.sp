* Dewal start-up: input-stage current after a supply ramp, idle supply current in both ranges
.include ip/ind_q10.spice
.include ip/dewal_core.spice
.include ip/dewal.spice

* SUPPLY
Vdd VDD 0 pwl(0 0 0.1u {vdd})
Vvss VSS 0 0

* RF PORTS
Rsource RFIN 0 50
Rload RFOUT 0 50

* RANGE PIN
* High range through the settling run, then LOWG rises at 5 us for the low-range window.
Vlowg lowg_drive 0 pwl(0 0 5u 0 5.001u {vdd})
Rlowg lowg_drive LOWG 1k

* BAND PIN
.param band_on=0
Vband band_drive 0 {band_on*vdd}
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
tran 1n 7u 0 5n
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
let settle_us = 7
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

* A transient that stopped early would leave the windows past its end.
if run_end < 6.999u
  echo "Error: the transient stopped at $&run_end s"
else
  print settle_us
  print id1_final_ma
  print idd_ma
end
.endc
.end
