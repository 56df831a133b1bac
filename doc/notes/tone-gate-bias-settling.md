# Tone sweep: gate bias still moving after the tone starts

## Failure

The first low-range sweeps took each level's fundamental in one 10 ns window shortly after the
tone was switched on. The extrapolated IIP3 then depended on when the window was taken. At tt it
read 1.47 dBm in a window at 5 to 15 ns, 2.86 dBm in a window at 60 to 70 ns and 3.90 dBm at 200
to 210 ns. The gain of the top levels was still rising by 0.06 dB per 10 ns after 60 ns.

## Cause

A large tone moves the mean of g1 as soon as it starts, through the nonlinear gate charge of M1 and
through the rectified drain current that reaches g1 by Cf and the Rf_lo branch. Only R_G (5 kohm)
restores the mean, against the gate node's capacitance with its Miller terms. The sweeps show an
effective time constant of 51 to 62 ns at the four corners, growing to about 73 ns late in a
200 ns run. While the mean is low, M1's gm is low too. The slow part of the response is therefore
expansive and cancels part of the fast compression.

## Fix

- Each level runs 70 ns with a step of at most 5 ps, and the fundamental is taken in three
  back-to-back windows of 40 periods ending at 50, 60 and 70 ns.
- The three windows are treated as a geometric decay toward the settled value. One decay ratio per
  signal is fitted over the levels of the IIP3 fit, where the bias network is linear and every
  level decays alike, and it is applied to every level.
- `design/tone_sweep.py` prints the last window's own IIP3 and every level's drift beside the
  settled figures, so a sweep that has not settled shows in its own output.

With 200 ns of settling the extrapolated IIP3 at tt was 4.09 dBm, against 3.88 dBm with 60 ns.
Waiting out the drift without extrapolation would take about 200 ns a level, three times the CPU
time.

## Effect on two-tone tests

Tones at 3.995 and 4.005 GHz beat at 10 MHz, which the gate bias follows only in part, so two
real tones see mostly the fast cubic term. A two-tone transient at -25 dBm per tone gave an IIP3
of 1.2 to 1.3 dBm at tt, close to the 5 to 15 ns window and 2.6 dB below the settled single tone.
A g3 fitted to the settled single tone overstates the two-tone IIP3 by 1.4 to 3.2 dB over the
corners.
