# Core: noise figure at ss_hot

## Failure

With M1 of 120 fingers at 6 mA, R_L of 48.6 ohm, Rf of 1.03 kohm and the 2% bottom-plate
estimate, the whole sign-off run on the schematic gave nf_high = 5.07 dB at ss_hot against
4.5 dB, with 3.89 dB at tt. s21_high was 7.35 dB there and low_range_drop 7.69 dB.

## Cause

A per-device breakdown of `.noise` at 5 GHz and ss_hot (scratch run) put about 29% of the output
noise in the source, 23% in M1, 21% in the cascode M2 and about a fifth in the buffer. M2's share
comes from the capacitance at d1, which gives its channel noise a path to the output that grows
with frequency. The buffer's share is high because the gain ahead of it falls at 5 GHz, where the
d2 node carried 0.44 pF.

## Fix

- The bottom-plate estimate follows the process specification (SG13G2 Process Specification,
  section 2.17): 37 aF/um2 from Metal1 to substrate and 68 aF/um2 between metals put a Metal5
  plate near 12 aF/um2, under 1% of the 1.5 fF/um2 MIM. We take 1% for area and fringe.
- Cf, C_s1 and the range switch were made smaller, and M2 has 40 fingers for more gm.
- R_L is 36.9 ohm with a 5 nH coil, and M1 is 100 fingers at 5 mA. The buffer sink is 70
  fingers (10.5 mA at tt).

The sizes came from a differential-evolution search over the block values in scratch runs of the
sp and noise decks at tt and ss_hot. The whole sign-off run on the schematic then gave
nf_high = 4.34 dB at ss_hot and 3.44 dB at tt, with s21_high at least 10.5 dB at every corner.
