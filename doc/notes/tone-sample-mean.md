# Tone sweep: plain mean over ngspice samples

## Failure

The M1 current printed by an early sweep fell from 6.1 mA at -10 dBm to 5.4 mA at -7 dBm and rose
again to 6.5 mA at -5 dBm, although the current should rise steadily with drive.

## Cause

The current was the plain mean of the samples in the window. ngspice crowds its time points where
the waveform bends fastest, so under a large tone the samples are spread unevenly over each period
and a plain mean weights one part of the cycle more than the rest.

## Fix

The sweep takes the mean as the time integral over the window divided by its length. The same
levels then gave 6.2, 7.0 and 7.7 mA.
