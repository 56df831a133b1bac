# Bias: vb1 replica at the wrong Vds

## Failure

With vb1 taken from a plain diode-connected M1 finger, the input stage carried less than 60
times the replica current. The ratio was 54 at tt and 48 at ss_cold (schematic, scratch
operating points with 60 fingers of M1 under 60 of M2), so id1 came out 10 to 20% low at
exactly the corner with the least current.

## Cause

The diode holds the replica at Vds = Vgs, about 0.6 V, while M1 sits near 0.3 V under its
cascode at 1.08 V. At L = 0.13 um the drain voltage moves the current that much.

## Fix

An M2 finger with its gate on vcas now sits above the replica, and vb1 is taken from its drain.
The replica then sees M1's own Vds, and the ratio is 60.2 to 61.4 over the four corners. The
beta-multiplier device Ma got the same cascode for the same reason.
