# Tone sweep: gate bias still moving after the tone starts

## Failure

The first low-range sweeps took each level's fundamental in one 10 ns window shortly after the
tone was switched on. The extrapolated IIP3 then depended on when the window was taken. At tt it
read 1.5 dBm in a window at 5 to 15 ns and 2.9 dBm in a window at 60 to 70 ns, and a 300 ns run
approached 4.1 dBm. The gain of the top levels was still rising by 0.06 dB per 10 ns after 60 ns.

## Cause

A large tone moves the mean of g1 as soon as it starts, through the nonlinear gate charge of M1 and
through the rectified drain current that reaches g1 by Cf and the Rf_lo branch. Only R_G (5 kohm)
restores the mean, against the gate node's capacitance with its Miller terms. The sweeps show an
effective time constant of 50 to 60 ns at every corner. While the mean is low, M1's gm is low too.
The slow part of the response is therefore expansive and cancels part of the fast compression. At
tt it is about 40% of the fast cubic term.

## Fix

- Each level runs 70 ns with a step of at most 5 ps, and the fundamental is taken in three
  back-to-back windows of 40 periods ending at 50, 60 and 70 ns.
- The last three windows are treated as a geometric decay toward the settled value. One decay ratio
  per signal is fitted over the levels of the IIP3 fit, where the bias network is linear and every
  level decays alike, and it is applied to every level.
- `design/tone_sweep.py` prints the raw last-window IIP3 and the drift of every level beside the
  settled figures, so a sweep that has not settled shows in its own output.

Waiting for the bias instead would take about 200 ns a level, three times the CPU time.

## Effect on two-tone tests

Tones at 3.995 and 4.005 GHz beat at 10 MHz. A bias network with a 55 ns time constant follows
that beat only at about a quarter of its DC response, so two real tones see mostly the fast
cubic term. The two-tone IIP3 is therefore expected to lie nearer the early-window figure than the
settled single-tone figure.
