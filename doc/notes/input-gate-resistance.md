# Input stage: gate resistance of the RF model

## Failure

The first cut drew M1 as one instance of 120 fingers (`w=480u ng=120 rfmode=1`). In the whole
macro at tt the high-range S21 fell by 4 to 5 dB from 3.1 to 5 GHz, and no choice of Lg, Ls,
Lload or Rf flattened it. A scratch AC run of M1 alone showed |Y21| down 1.7 dB at 5 GHz with
34 degrees of extra phase lag, while a single 4 um finger of the same model had neither.

## Cause

With rfmode=1 the kit's PSP card sets `rgo = 40` ohm, and this gate resistance belongs to the
instance, whatever its finger count. With about 0.5 pF of gate capacitance that is a 20 ps delay
in series with the gate. It also gave the input a real part that the match leaned on.

## Fix

M1 is twelve instances of ten fingers (40 um each), which leaves about 3 ohm in all. M2 and M3 are
drawn the same way (three cells each), and the layout must use cells of the same size so that the
extracted netlist sees the same gate resistance. With the split, S21 at 5 GHz rose by about 2 dB
in the scratch runs before any other change, and the match was retuned with a larger Ls.
