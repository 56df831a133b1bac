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
   R_G  └──────── gate of M2      M1         ├── Cf ── Rf ──┐        M4 sink (vbn) ── VSS_BUF
   │                               │         │              │
 RFIN ─ pad ─ C_in ─ Lg (2.46 nH) ─┴── g1 ───┼──────────────┘
                          M1 source s1 ── Ls (0.33 nH) ── VSS_RF
 LOWG ── inverter pair ── switch gates       ├── C_s1 ── Rf_lo ── Msw1 ── C_s2 ── g1   (dewal_range)
                                             └── C_s3 ── R_sh ── Msw2 ── VSS
 VDD ── 30 pF ── VSS_BUF      VDD ── 5.9 ohm ── 22.6 pF ── VSS              (dewal_decap)
```

The core (dewal_core) measures 271 by 396 um. Lg, Ls and Lload are outside the core, and every figure
below takes them as coils with a Q of 10 at 4 GHz and each pad as 150 fF.

## Pins

The macro's pins:

| pin | type | function |
|---|---|---|
| RFIN | RF input | 50 ohm input, AC-coupled through C_in (1.94 pF) |
| RFOUT | RF output | 50 ohm output from the follower, AC-coupled through C_bo (8 pF) |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground of the substrate ties, every NMOS body, the bias, the input stage's references, the range switch and the pads, and the damped half of the decoupling |
| VSS_BUF | ground | return of the output follower's sink M4 and of the straight 30 pF of decoupling; no substrate tie |
| VSS_RF | ground | return of M1's source through Ls, a pin of its own |
| LOWG | CMOS input | low at VSS selects the high range, high at VDD the low range |

The core's own pins for the off-core parts:

| core pin | connects to | part |
|---|---|---|
| lg_in, g1 | each other | Lg, 2.46 nH |
| s1 | VSS_RF | Ls, 0.33 nH |
| ld | VDD | Lload, 5 nH |

Every testbench but the package bench ties VSS_RF and VSS_BUF to VSS at ground and drives LOWG from a source at 0 V or VDD through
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

The figures of the first table are from one run, `make signoff` on commit da84562 (run C), with the
supply decoupling and the VSS_BUF pin in the core. It ended in SIGNOFF PASS for the drawn core and
SIGNOFF OPEN for the macro, whose one open item is the package row pkg_mu_high (Package, below). The
transistor rows are on the extracted core (capacitance only) inside the macro's coils and pads, with
an ideal supply and every ground pin at the bench's ground. The last three rows are on the Verilog-A
model, whose terms the model bench fitted at the same corner from block simulations of the same
extracted core (doc/model.md). Band figures are the worst over 3.1 to 5 GHz. The mismatch rows are the
worst of ten fixed-seed samples at tt.

| parameter | specification's limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| *extracted core* | | | | | |
| high-range S21, lowest in the band (dB) | at least 9 | 14.44 | 13.39 | 12.33 | 15.79 |
| high-range S11, highest in the band (dB) | at most -8 | -12.72 | -14.00 | -12.50 | -10.48 |
| low-range S11, highest in the band (dB) | at most -8 | -14.23 | -13.37 | -12.48 | -15.17 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.55 | 2.22 | 3.34 | 1.98 |
| step, high-range less low-range S21 at 4 GHz (dB) | 8 to 12 | 10.39 | 10.04 | 9.28 | 11.14 |
| Mu, lowest over 0.1 to 20 GHz, high range | at least 1 | 1.028 | 1.041 | 1.041 | 1.019 |
| Mu, lowest over 0.1 to 20 GHz, low range | at least 1 | 1.028 | 1.041 | 1.041 | 1.019 |
| start-up, ramp start to M1 current within 3% of final (us) | at most 1 | 0.397 | 0.569 | 0.472 | 0.329 |
| final M1 current of the start-up run (mA) | at least 1 | 6.92 | 5.15 | 6.28 | 7.95 |
| start-up under mismatch, worst sample (us) | at most 1 | 0.411 | | | |
| supply current, larger of the two ranges (mA) | at most 20 at tt | 17.45 | 12.09 | 15.16 | 20.75 |
| high-range gain, 4 GHz tone at -30 dBm, transient (dB) | at least 9 | 17.27 | 16.69 | 15.53 | 18.29 |
| the same under mismatch, worst sample (dB) | at least 9 | 17.04 | | | |
| *model* | | | | | |
| low-range IIP3, tones at 3.995 and 4.005 GHz at -25 dBm each (dBm) | at least -5 | 0.41 | -2.19 | -1.30 | 1.31 |
| model against extracted core, high-range S21 at 4 GHz (dB) | within 1 | 0.016 | 0.024 | 0.026 | 0.015 |
| model against extracted core, low-range S21 at 4 GHz (dB) | within 1 | 0.007 | 0.006 | 0.006 | 0.008 |

The supply current is bounded at tt only, so the 20.75 mA at ff_cold does not miss. The stretch rows
are met as well: 2.55 dB noise figure at tt against 3.5 dB, and S11 at most -10.48 dB in both ranges
at every corner against -10 dB.

The thinnest margins are Mu at ff_cold (1.019, at 0.1 GHz, where both AC-coupled ports are nearly
reactive) and the step's upper limit at ff_cold (11.14 dB against 12 dB). The low-range IIP3 is 2.81 dB
above its limit at ss_cold. The sections below (linearity on transistors, other figures, plots) are
from run B on commit df5ff36, before the decoupling and VSS_BUF were added, and were not rerun on run
C's core; run C moved the rows above by at most 0.23 dB (S21 at ss_hot).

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

## Package

The macro is meant for a QFN with an exposed paddle. VDD comes from a decoupled board supply by one bond
wire (1 nH and 0.2 ohm). VSS and VSS_BUF each go to the paddle by downbonds worth 0.3 nH and 0.05 ohm
in effect, mutuals between their own wires included, so each pin needs several short downbonds (three
1 nH wires with k = 0.3 between neighbours would be 0.53 nH). VSS_RF's downbonds are Ls. The core
decouples VDD with 30 pF straight to VSS_BUF and 22.6 pF behind 5.9 ohm to VSS, which damps both the
supply's lead resonance near 0.8 GHz and the tie ground's own lead.

The package bench (benches/package.sp) puts the extracted macro in that package with the RF ports at
the board's ground. Run C, extracted core:

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S21, lowest in the band (dB) | at least 9 | 13.29 | 11.97 | 10.89 | 14.91 |
| high-range S11, highest in the band (dB) | at most -8 | -11.34 | -10.19 | -9.25 | -13.02 |
| low-range S11, highest in the band (dB) | at most -8 | -12.00 | -11.27 | -10.55 | -13.40 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.84 | 2.52 | 3.76 | 2.18 |
| step at 4 GHz (dB) | 8 to 12 | 10.39 | 9.93 | 9.17 | 11.30 |
| Mu, lowest over 0.1 to 20 GHz, high range | above 1 | 0.768 | 0.880 | 0.923 | 0.655 |
| Mu, lowest over 0.1 to 20 GHz, low range | above 1 | 1.028 | 1.041 | 1.042 | 1.020 |

The high range's Mu is below 1 at every corner, lowest near 4.9 GHz. With 50 ohm at both ports every
other figure holds, but some passive source or load can make the amplifier oscillate near 5 GHz in
this package. The row stands open; doc/package.md records why and what was tried.

`make package-sweep` varied the lead of both ground pins together on run C's extracted core:

| ground lead of VSS and VSS_BUF (nH) | 0 | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.40 | 0.60 |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot, high-range Mu | 1.041 | 1.041 | 1.041 | 1.041 | 1.041 | 1.011 | 0.923 | 0.778 | 0.572 |
| ff_cold, high-range Mu | 1.019 | 1.019 | 1.019 | 1.013 | 0.869 | 0.753 | 0.655 | 0.500 | 0.288 |
| ff_cold, step at 4 GHz (dB) | 11.26 | 12.21 | 11.89 | 11.36 | 11.21 | 11.22 | 11.30 | 11.52 | 12.01 |

Every package row holds up to 0.25 nH at ss_hot. At ff_cold they hold at 0.10 and 0.15 nH, but the step
reaches 12.21 dB at 0.05 nH, so the sweep reports 0 nH as the largest lead below which every point
holds. The package therefore needs 0.15 nH or less on each ground pin, about half of the assumed
0.3 nH. A mutual k from 0 to 0.5 between the VSS lead and Ls (both currents toward the paddle) raised
Mu slightly (0.655 to 0.748 at ff_cold, 0.923 to 0.956 at ss_hot) and moved no other row past its
limit; the opposite sign was not run.

![Package figures against the ground lead at ff_cold, extracted layout](datasheet-package.png)

S21, S11 and Mu in the package against the lead of both ground pins at ff_cold, the corner with the
lowest Mu, with the rows' limits. Extracted layout of run C, `make package-sweep PACKAGE_CORNER=ff_cold`.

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
- The coils and pads are models (Q of 10 at 4 GHz, 150 fF), not extracted or measured parts. The
  package is a lumped model of its leads (Package, above), and ESD protection is not included.
- Mismatch was run at tt only, with ten samples, and only for start-up and the transient gain.
- The time the gain takes to settle after a LOWG edge was not measured. The transient gain bench
  reads the low range 0.5 us after the edge.
- Supply rejection and the noise figure outside the band were not characterised.
- The Verilog-A model is fitted at 4 GHz only and is unilateral; its S21 at the band's edges is off
  by up to 2.17 dB. It has no S12 or S22, and its noise term is fitted at 4 GHz only.
