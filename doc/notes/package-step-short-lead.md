# The step at short ground leads

With the back-terminated output in place, the package bench at ff_cold gave a step of 12.78 dB at
4 GHz with both ground pins on 0.05 nH, above its 12 dB limit, while the same corner gave 11.54 dB at
0 nH and 11.73 dB at 0.3 nH.

## Cause

At 0.05 nH the high range lifts by 1.6 dB near 3.8 GHz and the low range by only 0.4 dB. The lift comes
from the tie ground's own lead. With only VSS on 0.05 nH the step is 12.94 dB, and with only VSS_BUF on it
11.58 dB. The follower's junctions, d2 and the pads drive signal current into VSS, and at 4 GHz the lead
turns it into about 0.26 V of ground swing against 0.6 V at g1. That swing reaches the input through M1's
bodies, the vcas and vb1 decoupling and the input pad, and no one of these paths dominates.

The low range did not follow the lift because R_sh returned its shunt current to VSS through the same
lead. The decoupling alone cannot cure it:
- the damping resistor at 2 or 5.9 ohm gives 13.00 or 12.65 dB at 0.05 nH, and 2 ohm drops Mu to 0.949 at 0.3 nH
- a resistor from VSS to VSS_BUF closes the junction current on chip, but 2 ohm still leaves 11.86 dB at
  0.05 nH and drops Mu to 0.771 at 0.3 nH, because the tie ground's lead then carries half the output return
- moving 7.5 pF between the straight and damped sections shifts the steps but does not narrow their spread

## Fix

| device | was | now |
|---|---|---|
| Msw2 source | vss | vss_buf (dewal_range gains a vss_buf port) |
| C_s3 | 2.8 pF | 1.0 pF |
| R_sh | 74 ohm | 58 ohm |
| Rf_lo | 590 ohm | 712 ohm |
| damping resistor Rd | 3.5 ohm | 3.9 ohm |

With Msw2 on vss_buf the shunt current closes through the straight decoupling and the load, and the low
range rises with the high range at short leads. The smaller C_s3 and the weaker Rf_lo leave more of the step
to the shunt, which tracks R_L, so the step moves less over corners and leads. Across ff_cold and ss_hot
and every lead from 0 to 0.3 nH, the step now spans 8.64 to 11.27 dB, against 9.50 to 12.78 dB before
(0.25 nH was not run then). R_sh centres that span. The higher Rd restores the high range's Mu at ff_cold
on a 0.3 nH lead, which was 1.014 with 3.5 ohm on a near version of these sizes. The back termination is
unchanged.

## Results

The figures come from scratch runs of the sp, package, noise and op benches on the extracted core of the
landed design, with the back termination's first cut and these changes applied as netlist edits. The layout
has not been redrawn, and no sign-off run has been made on it. S21 is the high range's lowest over the band,
S11 the high range's highest, the step is at 4 GHz and Mu is the high range's lowest.

| ground lead | ff_cold S21 / S11 / step (dB) | ff_cold Mu | ss_hot S21 / S11 / step (dB) |
|---|---|---|---|
| sp bench | 14.72 / -12.75 / 10.54 | 1.052 | 11.11 / -10.95 / 9.63 |
| 0 nH | 14.81 / -12.57 / 10.61 | 1.052 | 11.17 / -10.70 / 9.71 |
| 0.05 nH | 14.53 / -10.24 / 11.27 | 1.052 | 10.51 / -11.37 / 9.77 |
| 0.1 nH | 13.27 / -15.12 / 9.92 | 1.052 | 9.52 / -10.08 / 8.75 |
| 0.15 nH | 13.45 / -12.85 / 9.57 | 1.052 | 9.63 / -8.83 / 8.64 |
| 0.2 nH | 13.80 / -11.89 / 9.66 | 1.052 | 9.86 / -8.63 / 8.81 |
| 0.25 nH | 14.15 / -11.69 / 9.80 | 1.052 | 10.08 / -8.68 / 9.00 |
| 0.3 nH | 14.49 / -11.67 / 9.96 | 1.028 (4.85 GHz) | 10.28 / -8.78 / 9.19 |

At ss_hot Mu stays at 1.097 on every lead. Across both corners and every lead, the low range's S11 is at
most -9.11 dB and the package NF at most 3.65 dB. At tt and ss_cold on 0.3 nH every package row holds (S21 12.75 and
11.36 dB, S11 at most -9.51 dB, step 9.82 and 9.85 dB, Mu 1.071 and 1.096). At the four corners, the sp
bench gives S21 of at least 11.11 dB, a step of 9.63 to 10.54 dB, S11 of at most -10.82 dB and S22 of at
most -9.11 dB in both ranges. The noise bench gives
at most 3.31 dB (ss_hot). The op bench leaves M1, M2 and M4 at least 0.11 V beyond Vdsat at ss_hot and
ss_cold.
