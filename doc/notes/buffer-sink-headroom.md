# Sink headroom at ss_cold

The follower gate sits at vsf (VDD - 0.1 V), so the source voltage of M3, which is the drain voltage of
M4, is vsf less the Vgs of M3. At ss_cold the supply is 1.08 V and the threshold of M3 is at its
highest, so that is where M4 loses headroom first.

## What we saw

With M3 at 300 um (60 fingers of 5 um, L = 0.13 um), M4 had only 0.087 V beyond Vdsat at ss_cold
(Vds 0.277 V against Vdsat 0.190 V with 7.8 mA). The rule is at least 0.1 V.

## Fix

M3 went to 400 um, as two rfnmos cells of 40 fingers. Its lower current density lowers Vgs by about
20 mV at ss_cold, and M4 now keeps 0.109 V beyond Vdsat there.

| M3 width | M4 margin at ss_cold | input capacitance at 4 GHz, tt | gain d2 to rfout at 5 GHz, tt |
|---|---|---|---|
| 300 um | 0.087 V | 270 fF | -4.46 dB |
| 400 um | 0.109 V | 317 fF | -4.53 dB |

The wider follower costs about 47 fF at d2 and no gain. Note that ss_hot is tighter than ss_cold by
this measure: Vdsat of M4 rises to 0.259 V when hot, and the margin there is 0.098 V. The bias bench
drove vbn from an ideal 150 uA, which gives M4 7.8 mA at ss_cold. A bias generator that gives M4 less
current there also lowers Vgs of M3 and widens the margin. Figures are from the schematic in the scratch
testbench described in buffer-vbn-coupling.md, from the operating point at each corner.
