# Bias: supply dependence of the short-channel pair

## Failure

The beta-multiplier pair uses M1's own finger (L = 0.13 um) so that its gm*R carries over to
M1. With a plain diode for Ma, id1 moved from 5.55 to 6.89 mA as VDD went from 1.08 to 1.32 V
at tt (schematic, scratch operating points with a stand-in input stage). That is -11 to +10%
across the supply range.

## Cause

Mb's drain sits one PMOS Vsg below VDD and moves with it, while Ma's drain is pinned at its
Vgs. The short channel turns that difference into current, and the loop multiplies it.

## Fix

Ma now sits under a cascode at vcas, which itself follows VDD. Both drains then move with the
supply, and the pair keeps its current ratio. Over the same sweep id1 now moves from 5.76 to
6.33 mA (-4.6 to +5.0%). A longer channel would have done the same, but then M1 and the pair
would sit at different inversion levels and gm*R_L would track less well over corners.

gm*R_L of the stand-in input stage with the final generator (schematic, scratch operating points):

| corner | id1 | gm*R_L | against tt |
|---|---|---|---|
| tt | 6.03 mA | 3.63 | |
| ss_cold | 4.41 mA | 3.46 | -0.4 dB |
| ss_hot | 5.47 mA | 3.39 | -0.6 dB |
| ff_cold | 6.90 mA | 3.82 | +0.4 dB |
