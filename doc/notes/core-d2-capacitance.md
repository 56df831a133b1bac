# Core: capacitance at the output node d2

## Failure

With the buffer's first cut (M3 of 400 um with C_bg's bottom plate on d2) and the range switch's
first cut (Msw2 of 200 um behind a 5 pF C_s3), the high-range S21 at tt ran from about 11 dB at
3.1 GHz down to 5 dB at 5 GHz. The row asks 9 dB across the band.

## Cause

An AC current injected at d2 in a scratch run gave 0.77 pF in all: 0.31 pF from the buffer
(mostly M3's Cgd and the 60 fF bottom plate), 0.23 pF from the off switch and C_s3's bottom plate,
and 0.23 pF from M2 and the feedback network. With R_L near 50 ohm that puts the d2 pole near
4 GHz, and the shunt-peaking coil cannot lift 5 GHz far enough.

## Fix

- M3 is 150 um in three cells, and its gate is biased from vsf, now 30 mV below VDD, so M4 keeps
  its headroom with the smaller follower.
- C_bg's bottom plate sits on the M3 gate, where it costs a 2% divider.
- Msw2 is 48 um and C_s3 is 2.5 pF. The off switch then adds under 0.1 pF. Its on-resistance is
  part of R_sh, so the low-range step moves with it over corners.
- M2 is 30 fingers and Lload is 4.4 nH against R_L of 48.6 ohm, so the node peaks near 5 GHz.

The sp bench at tt then gave s21_hi_min_db = 9.89 (schematic,
`signoff sim signoff/dewal.toml sp --corner tt`).
