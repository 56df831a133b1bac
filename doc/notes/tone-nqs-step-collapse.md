# Tone sweep: time step collapse above +4 dBm at ss_cold

## Failure

The first low-range sweep stepped the drive up to +5 dBm. At ss_cold the +5 dBm level ran for
27 minutes without finishing its 70 ns, against about 25 s for a small level. A 10 ns run of that
level alone took 7 minutes and 342 000 accepted time points, an average step of 0.03 ps.

## Cause

The steps crowd into one tenth of every period. There the internal state nodes of the rfmode=1
(non-quasi-static PSP) model swing by tens of volts, most of all in Msw1, the Rf_lo switch. Its
source and drain follow the g1 swing through C_s2, so at 1.08 V and -40 C its gate drive nearly
vanishes at the top of each cycle. With chgtol=1e-16, which the other transients use, the truncation
error on those tiny internal charges sets the step. Without chgtol the same level took 10x fewer
points, still about 0.3 ps a step.

The cost rises steeply with drive. Over the first 4 ns at ss_cold we counted 1 400 points per ns at
+2 dBm, 2 000 at +3.5 dBm, 4 500 at +4 dBm and 16 000 at +4.5 dBm.

## Fix

- The sweep stops at +3 dBm, which is still 8 dB or more above every corner's P1dB, and keeps the
  same ngspice options as the other benches (`method=gear reltol=1e-4 chgtol=1e-16`).
- Msw1 nearly turning off at the top of each cycle is a circuit effect as well as a solver one.
  Its share of the compression at ss_cold has not been measured separately.
