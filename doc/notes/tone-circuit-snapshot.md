# Tone sweep: two circuits in one sweep

## Failure

A 16-level sweep at tt showed the phase of the gain jumping by 8.7 degrees between -22 and
-19 dBm, with every level above the jump on the new value from its first window. The operating
points of the two levels differed at d2 and at the buffer's C_bg.

## Cause

The decks included the macro files from ip/ by path, and each level reads them only when its own
ngspice run starts. The sweep takes tens of minutes, and ip/ was changed while it ran, so the
levels before and after the change simulated different circuits.

## Fix

At the start of each corner the sweep copies the macro files to `build/tone/<corner>/ip/` and
every level includes that copy. It prints a digest of the copy beside the results, so a figure can
be tied to the circuit that made it.
