# Low-range linearity on transistors

In the low range M1 carries most of the third-order term, because R_sh takes part of the step at
d2 and the gate swing no longer falls with the gain. We ran a 4 GHz single tone on the whole macro
in the low range at every corner before any layout, with `make tone-corners`
(`python3 design/tone_sweep.py --corner tt --corner ss_cold --corner ss_hot --corner ff_cold`).
Each level is its own transient from the operating point. The script writes build/tone/CORNER.csv
(level, gain, phase) and doc/low-range-compression.png.

The figures below are from the schematic (transistors), not from the model. The extrapolated IIP3
comes from a complex fit of the gain against the square of the drive, amplitude and phase, over
the five levels at or below -19 dBm. It was computed from the committed sweep's CSV files with the
describing function c(A) = a1 + (3/4) a3 A^2, which gives A_IP3^2 = |g1/k| for a complex gain
g1 + k A^2. P1dB is interpolated between levels.

| corner | small-signal gain at 4 GHz | input P1dB | extrapolated IIP3 | angle of the cubic term |
|---|---|---|---|---|
| tt | 5.84 dB | -6.7 dBm | +3.9 dBm | -158 deg |
| ss_cold | 5.56 dB | -9.5 dBm | +0.7 dBm | -162 deg |
| ss_hot | 5.20 dB | -9.3 dBm | +0.5 dBm | -165 deg |
| ff_cold | 6.17 dB | -5.4 dBm | +5.6 dBm | -154 deg |

Every corner's extrapolated single-tone IIP3 lies above -5 dBm, by 5.5 dB at the slow corners. The
row iip3_low itself is judged on the model with two tones, which is not built yet.

We note the following:
- The cubic term sits about 160 degrees from the linear one, so it compresses the gain. A fit on
  magnitude alone would read about the same here, but the fit keeps the phase.
- The AC-coupled gate bias (R_G of 5 kohm) drifts under a large tone. The CSV files carry the
  drift between the last two windows of each level, which stays under 0.07 dB at tt and under 0.09 dB at every corner.
- Runs with the R_sh branch or with Rf_lo removed were made in scratch copies at tt to split the
  budget between M1 and the range network. Their results are not recorded here.
