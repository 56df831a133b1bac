# Dewal datasheet

Dewal is a low-noise amplifier hard macro for the 3.1 to 5 GHz band of an ultra-wideband receiver, in
IHP SG13G2. It has a single-ended 50 ohm input and output, both AC-coupled, and two gain ranges
selected by the LOWG pin. In the high range it gives about 16 dB of gain at 4 GHz with a 2.5 dB noise
figure at the typical corner. The low range is about 10 dB lower with the input match held. The macro
runs from 1.08 to 1.32 V over -40 to 105 C and draws 17.4 mA at the typical corner.

The amplifier is an inductively degenerated cascode (M1 with M2) with shunt feedback Rf behind Cf from
the cascode drain to the input gate. The feedback's Miller resistance lowers the Q of the
series-resonant input so that the match covers the whole band. LOWG brings in a second feedback
resistor Rf_lo and an AC-coupled shunt R_sh at the drain, which together take about 10 dB off the gain.
A source follower drives RFOUT through a 20 ohm back termination, which matches the output and keeps the
amplifier stable in a package. A self-biased beta multiplier with its own start-up circuit sets every
bias, so the macro needs no reference current.

## Block diagram

```
 VDD ─────────┬──────────────────────────────┬───────────────────────────────┐
              │                          Lload (5 nH)                        │
        dewal_bias                           │ ld                       dewal_buffer
  beta multiplier, start-up            dewal_load  R_L                      M3 follower
  vb1  vcas  vbn  vsf                        │ d2 ── C_bg ── M3 ── C_bo ── R_bt ── pad ── RFOUT
   │    │                         M2 ────────┤                       │
   R_G  └──────── gate of M2      M1         ├── Cf ── Rf ──┐        M4 sink (vbn) ── VSS_BUF
   │                               │         │              │
 RFIN ─ pad ─ C_in ─ Lg (2.46 nH) ─┴── g1 ───┼──────────────┘
                          M1 source s1 ── Ls (0.2 nH) ── VSS_RF
 LOWG ── inverter pair ── switch gates       ├── C_s1 ─fa─ Rf_lo ─fb─ Msw1 ── C_s2 ── g1   (dewal_range)
                                             └── C_s3 ── R_sh ── Msw2 ── VSS_BUF
 BAND ── inverter pair ── switch gates       ├── C_res ── XMres ── VSS_BUF              (dewal_band)
                                  fa ── R_p ── XMp ── fb   (across Rf_lo)
                         lg_in ── C_l1 ── XMl ── C_l2 ── g1   (across Lg)
 VDD ── 30 pF ── VSS_BUF      VDD ── 3.9 ohm ── 22.6 pF ── VSS              (dewal_decap)
```

The core (dewal_core) measures 274 by 398 um. Lg, Ls and Lload are outside the core, and every figure
below takes them as coils with a Q of 10 at 4 GHz and each pad as 150 fF.

## Pins

The macro's pins:

| pin | type | function |
|---|---|---|
| RFIN | RF input | 50 ohm input, AC-coupled through C_in (4.94 pF) |
| RFOUT | RF output | 50 ohm output from the follower, AC-coupled through C_bo (8 pF) and back-terminated by R_bt (20.4 ohm) |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | ground of the substrate ties, every NMOS body, the bias, the input stage's references, the range and band switches' logic and bias resistors and the pads, and the damped half of the decoupling |
| VSS_BUF | ground | return of the output follower's sink M4, of the low range's shunt switch Msw2, of the band's resonator switch XMres and of the straight 30 pF of decoupling; no substrate tie |
| VSS_RF | ground | return of M1's source through Ls, a pin of its own |
| LOWG | CMOS input | low at VSS selects the high range, high at VDD the low range |
| BAND | CMOS input | low at VSS selects the 3.1 to 5 GHz band, high at VDD the 2.4 to 2.4835 GHz band |

The core's own pins for the off-core parts:

| core pin | connects to | part |
|---|---|---|
| lg_in, g1 | each other | Lg, 2.46 nH |
| s1 | VSS_RF | Ls, 0.2 nH |
| ld | VDD | Lload, 5 nH |

Every testbench but the package bench ties VSS_RF and VSS_BUF to VSS at ground and drives LOWG and BAND each from a source at 0 V or VDD
through 1 kohm.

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

The figures of the first two tables are from one run, `make signoff` on commit 7b02cd8 (run E), with
the back-terminated output. It ended in SIGNOFF PASS for both the drawn core and the macro. The
transistor rows are on the extracted core (capacitance only) inside the macro's coils and pads, with
an ideal supply and every ground pin at the bench's ground. The three model rows are on the Verilog-A
model, whose terms the model bench fitted at the same corner from block simulations of the same
extracted core (doc/model.md). Band figures are the worst over 3.1 to 5 GHz. The mismatch rows are the
worst of ten fixed-seed samples at tt.

| parameter | specification's limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| *extracted core* | | | | | |
| high-range S21, lowest in the band (dB) | at least 9 | 13.17 | 12.07 | 11.00 | 14.64 |
| high-range S11, highest in the band (dB) | at most -8 | -12.47 | -11.73 | -10.82 | -12.63 |
| low-range S11, highest in the band (dB) | at most -8 | -12.49 | -11.43 | -10.79 | -14.83 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.52 | 2.20 | 3.31 | 1.95 |
| step, high-range less low-range S21 at 4 GHz (dB) | 8 to 12 | 10.51 | 10.59 | 9.83 | 10.70 |
| Mu, lowest over 0.1 to 20 GHz, high range | at least 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| Mu, lowest over 0.1 to 20 GHz, low range | at least 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| start-up, ramp start to M1 current within 3% of final (us) | at most 1 | 0.390 | 0.557 | 0.457 | 0.320 |
| final M1 current of the start-up run (mA) | at least 1 | 6.93 | 5.14 | 6.25 | 8.06 |
| start-up under mismatch, worst sample (us) | at most 1 | 0.397 | | | |
| supply current, larger of the two ranges (mA) | at most 20 at tt | 17.37 | | | |
| high-range gain, 4 GHz tone at -30 dBm, transient (dB) | at least 9 | 16.02 | 15.45 | 14.31 | 17.09 |
| the same under mismatch, worst sample (dB) | at least 9 | 15.57 | | | |
| *model* | | | | | |
| low-range IIP3, tones at 3.995 and 4.005 GHz at -25 dBm each (dBm) | at least -5 | -0.46 | -2.61 | -1.65 | -0.02 |
| model against extracted core, high-range S21 at 4 GHz (dB) | within 1 | 0.013 | 0.020 | 0.022 | 0.013 |
| model against extracted core, low-range S21 at 4 GHz (dB) | within 1 | 0.009 | 0.009 | 0.009 | 0.010 |

Output match, our own rows with the same ideal supply (run E, extracted):

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S22, highest in the band (dB) | at most -8 (stretch -10) | -11.68 | -12.31 | -12.15 | -10.02 |
| low-range S22, highest in the band (dB) | at most -8 (stretch -10) | -11.23 | -11.95 | -12.01 | -9.99 |

The supply current is bounded at tt only. The stretch rows for the noise figure (2.52 dB at tt against
3.5 dB) and S11 (at most -10.79 dB in both ranges at every corner against -10 dB) are met. The stretch
S22 of -10 dB is met everywhere but in the low range at ff_cold, -9.99 dB.

The thinnest margins are Mu at ff_cold (1.056) and the package's S11 at ss_hot (below). At ss_hot the
high range's S21 is 11.00 dB and the step 9.83 dB, which leave room for the 2.4 GHz band's switch
capacitance at d2. The low-range IIP3 is 2.39 dB above its limit at ss_cold.

The model's S21 rows agree closely because the model is a unilateral cascade of the two blocks it was
fitted from, at 4 GHz. Its capacitors and inductors are fixed at their 4 GHz values, so it overstates
S21 at the band's edges, by up to 2.93 dB in the high range at 5 GHz (ss_cold) and 1.24 dB in the low
range at 5 GHz (ff_cold) in run E; doc/model.md has the table of an earlier run. Use the macro's S-parameters for
a system simulation across the band.

### Low-range linearity on the extracted transistors

These are from runs outside `signoff`, on the extracted core of run E, recorded in the Low-range
linearity record. The specification judges iip3_low on the model; these check it on transistors.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| two tones at 3.995 and 4.005 GHz, -25 dBm each, after 200 ns (`make two-tone`), IIP3 (dBm) | | -2.68 | -1.66 | |
| the model's IIP3 less the transistors' (dB) | | +0.07 | +0.01 | |
| single tone at 4 GHz, settled (design/tone_sweep.py, the sweep of `make tone-corners`), small-signal gain (dB) | 5.59 | 4.97 | 4.59 | 6.46 |
| the same, input P1dB (dBm) | -9.92 | -11.64 | -11.17 | -9.48 |
| the same, IIP3 from -29 to -19 dBm, settled (dBm) | 0.99 | -1.42 | -0.86 | 1.30 |
| the same, IIP3 in the window 1 to 3 ns after the tone starts (dBm) | -0.40 | -2.57 | -1.60 | 0.01 |

The gate bias settles with a time constant of 45 to 58 ns after a large tone starts, and the settled
IIP3 is 0.7 to 1.4 dB higher than the early one. Two tones 10 MHz apart see mostly the early, lower
figure, which is the one the model is fitted to.

### Other figures

These come from run E, from the S-parameter files, the noise tables and the function bench's printed
figures. The specification sets no limit on them.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| high-range S21 at 4 GHz (dB) | 16.14 | 15.59 | 14.45 | 17.20 |
| high-range S21, highest in the band (dB) | 16.25 | 15.73 | 14.69 | 17.25 |
| low-range S21 at 4 GHz (dB) | 5.63 | 5.01 | 4.63 | 6.51 |
| low-range S21, lowest in the band (dB) | 4.21 | 3.60 | 3.27 | 4.94 |
| S12, highest in the band, high range (dB) | -46.1 | -45.4 | -45.7 | -46.5 |
| high-range noise figure at 4 GHz (dB) | 2.08 | 1.77 | 2.74 | 1.59 |
| low-range noise figure, highest in the band (dB) | 4.43 | 3.96 | 5.54 | 3.49 |
| Mu', lowest over 0.1 to 20 GHz, high range | 1.024 | 1.030 | 1.030 | 1.017 |
| Mu', lowest over 0.1 to 20 GHz, low range | 1.018 | 1.022 | 1.023 | 1.013 |
| low-range gain, 4 GHz tone at -30 dBm, transient (dB) | 5.53 | 4.91 | 4.53 | 6.41 |

The back termination sets the output match. The follower alone shows 9 to 17 ohm, and R_bt (20.4 ohm at
tt, 18.8 ohm at ff_cold and 22.1 ohm at ss_hot, rppd) sits between C_bo and the output pad on the core.
It costs about 2.3 dB of gain against an unterminated follower, which the load and the input stage were
retuned to recover.

## Package

The macro is meant for a QFN with an exposed paddle. VDD comes from a decoupled board supply by one bond
wire (1 nH and 0.2 ohm). VSS and VSS_BUF each go to the paddle by downbonds worth 0.3 nH and 0.05 ohm
in effect, mutuals between their own wires included, so each pin needs several short downbonds (three
1 nH wires with k = 0.3 between neighbours would be 0.53 nH). VSS_RF's downbonds are Ls. The core
decouples VDD with 30 pF straight to VSS_BUF and 22.6 pF behind 3.9 ohm to VSS, which damps both the
supply's lead resonance near 0.8 GHz and the tie ground's own lead.

The package bench (benches/package.sp) puts the extracted macro in that package with the RF ports at
the board's ground. Run E, extracted core:

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S21, lowest in the band (dB) | at least 9 | 12.68 | 11.29 | 10.19 | 14.44 |
| high-range S11, highest in the band (dB) | at most -8 | -10.17 | -9.44 | -8.72 | -11.55 |
| low-range S11, highest in the band (dB) | at most -8 | -10.38 | -9.58 | -9.09 | -11.99 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.75 | 2.43 | 3.65 | 2.10 |
| step at 4 GHz (dB) | 8 to 12 | 10.05 | 10.11 | 9.43 | 10.18 |
| Mu, lowest over 0.1 to 20 GHz, high range | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| Mu, lowest over 0.1 to 20 GHz, low range | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |

`make package-sweep` varied the lead of both ground pins together on run E's extracted core:

| ground lead of VSS and VSS_BUF (nH) | 0 | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.40 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold, high-range Mu | 1.056 | 1.056 | 1.056 | 1.056 | 1.056 | 1.056 | 1.057 | 0.798 | 0.591 |
| ff_cold, step at 4 GHz (dB) | 10.76 | 11.47 | 10.17 | 9.81 | 9.89 | 10.03 | 10.18 | 10.47 | 10.75 |
| ss_hot, high-range S21, lowest (dB) | 11.06 | 10.42 | 9.42 | 9.53 | 9.76 | 9.98 | 10.19 | 10.53 | 10.81 |
| ss_hot, high-range S11, highest (dB) | -10.57 | -11.23 | -10.06 | -8.82 | -8.60 | -8.64 | -8.72 | -8.88 | -9.01 |

| corner | largest ground lead up to which every package row holds |
|---|---|
| ff_cold | 0.30 nH (Mu of the high range is 0.928 at 0.35 nH) |
| ss_hot | 0.50 nH, the end of the sweep |

A mutual between the VSS lead and Ls at 0.3 nH (k positive when both currents flow toward the paddle)
holds every row from k = -0.3 to 0.3 at both corners. At k = -0.4 and -0.5 the high range's Mu at ff_cold
is 0.984 and 0.966, and at k = 0.4 and 0.5 its S11 at ss_hot is -7.98 and -7.61 dB, so the VSS and Ls
downbonds should not run side by side.

`make package-kick` kicked RFOUT with 2 mA for 20 ps inside the package, in both ranges at ff_cold and
ss_hot, with RFOUT in 50 ohm and in 0.2 nH and 0.5 ohm. Every case decays; the slowest, the high range at
ff_cold with the reactive load, rings at 5.08 GHz and decays with 0.22 ns (doc/package.md).

![Package figures against the ground lead at ff_cold and ss_hot, extracted layout](datasheet-package.png)

S21, S11 and Mu in the package against the lead of both ground pins at ff_cold and ss_hot, with the
rows' limits. Extracted layout of run E, `make package-sweep`.

## Plots

The plots are drawn by `make datasheet-plots` (design/datasheet_plots.py) from run E. Each plot
reads that run's folder: the S-parameter files, the noise tables, the start-up waveforms and the model bench's
files. The settled sweeps and the transistor two tones in the last two plots come from
`make tone-corners` and `make two-tone` on run E's extracted core.

![S21, S11 and S22 of both ranges at tt and ss_hot, extracted layout](datasheet-sparameters.png)

S21, S11 and S22 from 0.1 to 10 GHz in both ranges, at tt and at ss_hot, the corner with the lowest
high-range S21. Extracted layout, run E.

![High-range noise figure at every corner, extracted layout](datasheet-noise-figure.png)

High-range noise figure over the band at every corner, with the source resistor at 290 K. Extracted
layout, run E.

![Input-stage and supply current after the supply ramp at every corner, extracted layout](datasheet-startup.png)

M1's current (top) and the supply current (bottom) during the first 1.5 us from the start of the
0.1 us supply ramp, high range, at every corner. Extracted layout, run E (the start-up bench's own
waveform file of each corner).

![Low-range gain against input power at 4 GHz, every corner, extracted layout and model](datasheet-compression.png)

Low-range gain of a 4 GHz single tone against the available input power at every corner. The model
bench's transistor levels (early windows, 1 to 3 ns after the tone starts, extracted layout) and the
model fitted from them come from run E. The settled sweep (after 50 ns of tone, extracted layout) is
from `make tone-corners`.

![Low-range two-tone fundamental and IM3 at every corner, model and extracted layout](datasheet-iip3.png)

Fundamental and IM3 output power of the model for two tones at 3.995 and 4.005 GHz at -35, -30 and
-25 dBm a tone (run E), with lines of slope 1 and 3 through the levels at or below -20 dBm and the
IIP3 where they cross, which each panel's title gives (-0.41, -2.52, -1.58 and 0.02 dBm). The row
iip3_low takes the -25 dBm level alone, 0.04 to 0.09 dB lower (table above). The open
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
  by up to 2.93 dB (high range, 5 GHz, ss_cold, run E). It has no S12 or S22, and its noise term is fitted at 4 GHz only.
