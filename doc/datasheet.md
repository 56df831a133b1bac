# Dewal datasheet

Dewal is a low-noise amplifier hard macro for the 3.1 to 5 GHz band of an ultra-wideband receiver, in
IHP SG13G2. It has a single-ended 50 ohm input and output, both AC-coupled, and two gain ranges
selected by the LOWG pin. In the high range it gives about 17 dB of gain at 4 GHz with a 2.5 dB noise
figure at the typical corner. The low range is about 10 dB lower with the input match held. The macro
runs from 1.08 to 1.32 V over -40 to 105 C and draws 17.5 mA at the typical corner.

The amplifier is an inductively degenerated cascode (M1 with M2) with shunt feedback Rf behind Cf from
the cascode drain to the input gate. The feedback's Miller resistance lowers the Q of the
series-resonant input so that the match covers the whole band. LOWG brings in a second feedback
resistor Rf_lo and an AC-coupled shunt R_sh at the drain, which together take about 10 dB off the gain.
A source follower drives RFOUT. A self-biased beta multiplier with its own start-up circuit sets every
bias, so the macro needs no reference current.

## Block diagram

```
 VDD ─────────┬──────────────────────────────┬──────────────────────────┐
              │                          Lload (5 nH)                   │
        dewal_bias                           │ ld                  dewal_buffer
  beta multiplier, start-up            dewal_load  R_L                 M3 follower
  vb1  vcas  vbn  vsf                        │ d2 ── C_bg ── M3 ── C_bo ── pad ── RFOUT
   │    │                         M2 ────────┤                       │
   R_G  └──────── gate of M2      M1         ├── Cf ── Rf ──┐        M4 sink (vbn)
   │                               │         │              │
 RFIN ─ pad ─ C_in ─ Lg (2.46 nH) ─┴── g1 ───┼──────────────┘
                          M1 source s1 ── Ls (0.33 nH) ── VSS_RF
 LOWG ── inverter pair ── switch gates       ├── C_s1 ── Rf_lo ── Msw1 ── C_s2 ── g1   (dewal_range)
                                             └── C_s3 ── R_sh ── Msw2 ── VSS
```

The core (dewal_core) measures 282 by 246 um. Lg, Ls and Lload are outside the core, and every figure
below takes them as coils with a Q of 10 at 4 GHz and each pad as 150 fF.

## Pins

The macro's pins:

| pin | type | function |
|---|---|---|
| RFIN | RF input | 50 ohm input, AC-coupled through C_in (1.94 pF) |
| RFOUT | RF output | 50 ohm output from the follower, AC-coupled through C_bo (8 pF) |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground of the bias, buffer, range switch and load |
| VSS_RF | ground | return of M1's source through Ls, a pin of its own |
| LOWG | CMOS input | low at VSS selects the high range, high at VDD the low range |

The core's own pins for the off-core parts:

| core pin | connects to | part |
|---|---|---|
| lg_in, g1 | each other | Lg, 2.46 nH |
| s1 | VSS_RF | Ls, 0.33 nH |
| ld | VDD | Lload, 5 nH |

Every testbench ties VSS_RF to VSS at ground and drives LOWG from a source at 0 V or VDD through
1 kohm.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| source and load impedance | | 50 | | ohm |
| supply ramp, 0 to VDD, in the start-up figures | | 0.1 | | us |

Four corners are characterised:

| corner | MOS | resistors, capacitors | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ss_hot | ss | wcs | 1.08 V | 105 C |
| ff_cold | ff | bcs | 1.32 V | -40 C |

The corners where supply and temperature or passives and transistors cross the other way are covered
in the Crossings record, for the S-parameters, noise and start-up only. No row missed there.

## Electrical characteristics

The figures of the first table are from one run, `signoff run signoff/dewal.toml` on commit 33266fd
(run A), which ended in SIGNOFF PASS. A second whole run on commit df5ff36 (run B), whose changes
since run A are in the docs only, also ended in SIGNOFF PASS and printed the same table to every
digit; the plots and the checks on transistors below use run B's folder and extracted core. The
transistor rows are on the extracted core (capacitance only) inside the macro's coils and pads. The last three rows are on the Verilog-A model, whose terms the
model bench fitted at the same corner from block simulations of the same extracted core
(doc/model.md). Band figures are the worst over 3.1 to 5 GHz. The mismatch rows are the worst of ten
fixed-seed samples at tt.

| parameter | specification's limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| *extracted core* | | | | | |
| high-range S21, lowest in the band (dB) | at least 9 | 14.66 | 13.65 | 12.55 | 16.00 |
| high-range S11, highest in the band (dB) | at most -8 | -13.28 | -13.48 | -12.10 | -10.81 |
| low-range S11, highest in the band (dB) | at most -8 | -14.15 | -13.30 | -12.40 | -15.02 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.55 | 2.22 | 3.34 | 1.98 |
| step, high-range less low-range S21 at 4 GHz (dB) | 8 to 12 | 10.34 | 10.01 | 9.27 | 11.06 |
| Mu, lowest over 0.1 to 20 GHz, high range | at least 1 | 1.028 | 1.041 | 1.041 | 1.019 |
| Mu, lowest over 0.1 to 20 GHz, low range | at least 1 | 1.028 | 1.041 | 1.041 | 1.019 |
| start-up, ramp start to M1 current within 3% of final (us) | at most 1 | 0.399 | 0.566 | 0.469 | 0.330 |
| final M1 current of the start-up run (mA) | at least 1 | 6.92 | 5.15 | 6.28 | 7.95 |
| start-up under mismatch, worst sample (us) | at most 1 | 0.413 | | | |
| supply current, larger of the two ranges (mA) | at most 20 at tt | 17.45 | 12.09 | 15.16 | 20.75 |
| high-range gain, 4 GHz tone at -30 dBm, transient (dB) | at least 9 | 17.13 | 16.55 | 15.42 | 18.13 |
| the same under mismatch, worst sample (dB) | at least 9 | 16.74 | | | |
| *model* | | | | | |
| low-range IIP3, tones at 3.995 and 4.005 GHz at -25 dBm each (dBm) | at least -5 | 0.50 | -2.09 | -1.22 | 1.35 |
| model against extracted core, high-range S21 at 4 GHz (dB) | within 1 | 0.014 | 0.020 | 0.023 | 0.013 |
| model against extracted core, low-range S21 at 4 GHz (dB) | within 1 | 0.007 | 0.006 | 0.005 | 0.008 |

The supply current is bounded at tt only, so the 20.75 mA at ff_cold does not miss. The stretch rows
are met as well: 2.55 dB noise figure at tt against 3.5 dB, and S11 at most -10.81 dB in both ranges
at every corner against -10 dB.

The thinnest margins are Mu at ff_cold (1.019, at 0.1 GHz, where both AC-coupled ports are nearly
reactive) and the step's upper limit at ff_cold (11.06 dB against 12 dB). The low-range IIP3 is 2.91 dB
above its limit at ss_cold.

The model's S21 rows agree closely because the model is a unilateral cascade of the two blocks it was
fitted from, at 4 GHz. Its capacitors and inductors are fixed at their 4 GHz values, so it overstates
S21 at the band's edges, by up to 2.17 dB in the high range at 5 GHz (ss_cold) and 0.48 dB in the low
range at 3.1 GHz (ss_hot); doc/model.md has the whole table. Use the macro's S-parameters for a system
simulation across the band.

### Low-range linearity on the extracted transistors

These are from runs outside `signoff`, on the extracted core of run B, recorded in the Low-range
linearity record. The specification judges iip3_low on the model; these check it on transistors.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| two tones at 3.995 and 4.005 GHz, -25 dBm each, after 200 ns (`make two-tone`), IIP3 (dBm) | | -2.31 | -1.32 | |
| the model's IIP3 less the transistors' (dB) | | +0.22 | +0.10 | |
| single tone at 4 GHz, settled (design/tone_sweep.py, the sweep of `make tone-corners`), small-signal gain (dB) | 6.88 | 6.66 | 6.27 | 7.14 |
| the same, input P1dB (dBm) | -9.30 | -11.56 | -10.98 | -7.90 |
| the same, IIP3 from -29 to -19 dBm, settled (dBm) | 1.46 | -1.37 | -0.77 | 2.53 |
| the same, IIP3 in the window 1 to 3 ns after the tone starts (dBm) | 0.37 | -2.21 | -1.25 | 1.34 |

The gate bias settles with a time constant of 52 to 61 ns after a large tone starts, and the settled
IIP3 is 0.5 to 1.2 dB higher than the early one. Two tones 10 MHz apart see mostly the early, lower
figure, which is the one the model is fitted to.

### Other figures

These come from run A, from the S-parameter files and the benches' printed figures. The
specification sets no limit on them.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| high-range S21 at 4 GHz (dB) | 17.24 | 16.69 | 15.56 | 18.22 |
| high-range S21, highest in the band (dB) | 17.33 | 16.82 | 15.77 | 18.25 |
| low-range S21 at 4 GHz (dB) | 6.90 | 6.68 | 6.29 | 7.17 |
| low-range S21, lowest in the band (dB) | 6.18 | 5.93 | 5.52 | 6.40 |
| S22, highest in the band, high range (dB) | -3.93 | -4.81 | -5.00 | -3.15 |
| S22, highest in the band, low range (dB) | -3.85 | -4.61 | -4.74 | -3.19 |
| S12, highest in the band, high range (dB) | -43.3 | -42.8 | -43.1 | -43.5 |
| high-range noise figure at 4 GHz (dB) | 2.13 | 1.81 | 2.80 | 1.63 |
| low-range noise figure, highest in the band (dB) | 4.30 | 3.76 | 5.33 | 3.46 |
| Mu', lowest over 0.1 to 20 GHz, high range | 1.021 | 1.027 | 1.028 | 1.016 |
| Mu', lowest over 0.1 to 20 GHz, low range | 1.017 | 1.022 | 1.022 | 1.013 |
| low-range gain, 4 GHz tone at -30 dBm, transient (dB) | 6.85 | 6.61 | 6.23 | 7.11 |

Note that the output match is poor. The follower's output impedance has a real part of 9 to 17 ohm
in the band (read from S22 at 3.1, 4 and 5 GHz), and no back termination is placed, so S22 reaches
-3.15 dB at ff_cold. A following stage that needs a matched source must be checked against these
figures.

## Plots

The plots are drawn by `make datasheet-plots` (design/datasheet_plots.py) from run B. Each plot
reads that run's folder: the S-parameter files, the noise tables, the start-up waveforms and the model bench's
files. The settled sweeps and the transistor two tones in the last two plots come from
`make tone-corners` and `make two-tone` on run B's extracted core.

![S21, S11 and S22 of both ranges at tt and ss_hot, extracted layout](datasheet-sparameters.png)

S21, S11 and S22 from 0.1 to 10 GHz in both ranges, at tt and at ss_hot, the corner with the lowest
high-range S21. Extracted layout, run B.

![High-range noise figure at every corner, extracted layout](datasheet-noise-figure.png)

High-range noise figure over the band at every corner, with the source resistor at 290 K. Extracted
layout, run B.

![Input-stage and supply current after the supply ramp at every corner, extracted layout](datasheet-startup.png)

M1's current (top) and the supply current (bottom) during the first 1.5 us from the start of the
0.1 us supply ramp, high range, at every corner. Extracted layout, run B (the start-up bench's own
waveform file of each corner).

![Low-range gain against input power at 4 GHz, every corner, extracted layout and model](datasheet-compression.png)

Low-range gain of a 4 GHz single tone against the available input power at every corner. The model
bench's transistor levels (early windows, 1 to 3 ns after the tone starts, extracted layout) and the
model fitted from them come from run B. The settled sweep (after 50 ns of tone, extracted layout) is
from `make tone-corners`.

![Low-range two-tone fundamental and IM3 at every corner, model and extracted layout](datasheet-iip3.png)

Fundamental and IM3 output power of the model for two tones at 3.995 and 4.005 GHz at -35, -30 and
-25 dBm a tone (run B), with lines of slope 1 and 3 through the levels at or below -20 dBm and the
IIP3 where they cross, which each panel's title gives (0.57, -2.02, -1.14 and 1.41 dBm). The row
iip3_low takes the -25 dBm level alone, 0.06 to 0.08 dB lower (table above). The open
markers at ss_cold and ss_hot are the transistors of the extracted layout at -25 dBm a tone, from
`make two-tone`. The dotted line is the specification's limit.

The layout plot is in the README (doc/layout.png, drawn by `make layout-plot` from the built GDS).

## Not characterised

- The high range's linearity (P1dB and IIP3) has no specification row and was not run.
- The low range's IIP3 on transistors was run with two tones at ss_cold and ss_hot only; tt and
  ff_cold have the model's figure and the single-tone sweep.
- The extraction is capacitance only. Wire resistance inside the core is not extracted.
- The coils and pads are models (Q of 10 at 4 GHz, 150 fF), not extracted or measured parts. Bond
  wires, the package and ESD protection are not included.
- Mismatch was run at tt only, with ten samples, and only for start-up and the transient gain.
- The time the gain takes to settle after a LOWG edge was not measured. The transient gain bench
  reads the low range 0.5 us after the edge.
- Supply rejection and the noise figure outside the band were not characterised.
- The Verilog-A model is fitted at 4 GHz only and is unilateral; its S21 at the band's edges is off
  by up to 2.17 dB. It has no S12 or S22, and its noise term is fitted at 4 GHz only.
