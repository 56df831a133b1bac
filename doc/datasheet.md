# Dewal datasheet

Dewal is a low-noise amplifier hard macro for the 3.1 to 5 GHz band of an ultra-wideband receiver, in
IHP SG13G2. It has a single-ended 50 ohm input and output, both AC-coupled, and two gain ranges
selected by the LOWG pin. In the high range it gives about 16 dB of gain at 4 GHz with a 2.2 dB noise
figure at the typical corner. The low range is about 10 dB lower with the input match held. The BAND
pin selects a second band, 2.4 to 2.4835 GHz, in both ranges, with about 13.7 dB of gain at 2.44 GHz
in the high range. The macro runs from 1.08 to 1.32 V over -40 to 105 C and draws 17.4 mA at the
typical corner in either band.

The amplifier is an inductively degenerated cascode (M1 with M2) with shunt feedback Rf behind Cf from
the cascode drain to the input gate. The feedback's Miller resistance lowers the Q of the
series-resonant input so that the match covers the whole band. LOWG brings in a second feedback
resistor Rf_lo and an AC-coupled shunt R_sh at the drain, which together take about 10 dB off the gain.
A source follower drives RFOUT through a 20 ohm back termination, which matches the output and keeps the
amplifier stable in a package. BAND switches a resonator onto the cascode drain, a resistor across
Rf_lo and a capacitor across Lg, which move the gain's peak, the step and the input match to 2.44 GHz.
A self-biased beta multiplier with its own start-up circuit sets every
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

The figures of the first two tables are from one run, `make signoff` on commit 4fe032c (run F), with
the 2.4 GHz band built and BAND low. It ended in SIGNOFF PASS for both the drawn core and the macro. The
transistor rows are on the extracted core (capacitance only) inside the macro's coils and pads, with
an ideal supply and every ground pin at the bench's ground. The three model rows are on the Verilog-A
model, whose terms the model bench fitted at the same corner from block simulations of the same
extracted core (doc/model.md). Band figures are the worst over 3.1 to 5 GHz. The mismatch rows are the
worst of ten fixed-seed samples at tt.

| parameter | specification's limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| *extracted core* | | | | | |
| high-range S21, lowest in the band (dB) | at least 9 | 12.74 | 11.49 | 10.47 | 14.31 |
| high-range S11, highest in the band (dB) | at most -8 | -15.62 | -14.69 | -13.85 | -12.94 |
| low-range S11, highest in the band (dB) | at most -8 | -12.44 | -11.73 | -12.27 | -12.36 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 2.88 | 2.53 | 3.73 | 2.25 |
| step, high-range less low-range S21 at 4 GHz (dB) | 8 to 12 | 10.43 | 10.53 | 9.78 | 10.56 |
| Mu, lowest over 0.1 to 20 GHz, high range | at least 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| Mu, lowest over 0.1 to 20 GHz, low range | at least 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| start-up, ramp start to M1 current within 3% of final (us) | at most 1 | 0.578 | 0.812 | 0.694 | 0.476 |
| final M1 current of the start-up run (mA) | at least 1 | 6.98 | 5.17 | 6.29 | 8.12 |
| start-up under mismatch, worst sample (us) | at most 1 | 0.583 | | | |
| supply current, larger of the two ranges (mA) | at most 20 at tt | 17.42 | | | |
| high-range gain, 4 GHz tone at -30 dBm, transient (dB) | at least 9 | 16.15 | 15.58 | 14.45 | 17.17 |
| the same under mismatch, worst sample (dB) | at least 9 | 15.82 | | | |
| *model* | | | | | |
| low-range IIP3, tones at 3.995 and 4.005 GHz at -25 dBm each (dBm) | at least -5 | -2.39 | -1.80 | -3.62 | -0.71 |
| model against extracted core, high-range S21 at 4 GHz (dB) | within 1 | 0.012 | 0.020 | 0.021 | 0.012 |
| model against extracted core, low-range S21 at 4 GHz (dB) | within 1 | 0.008 | 0.009 | 0.008 | 0.009 |

Output match, our own rows with the same ideal supply (run F, extracted):

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S22, highest in the band (dB) | at most -8 (stretch -10) | -11.68 | -12.22 | -12.08 | -10.03 |
| low-range S22, highest in the band (dB) | at most -8 (stretch -10) | -11.23 | -11.95 | -12.00 | -9.97 |

The supply current is bounded at tt only. The stretch rows for the noise figure (2.88 dB at tt against
3.5 dB) and S11 (at most -11.73 dB in both ranges at every corner against -10 dB) are met. The stretch
S22 of -10 dB is met everywhere but in the low range at ff_cold, -9.97 dB.

The thinnest margins with the ideal supply are Mu at ff_cold (1.056) and the step at ss_hot (9.78 dB);
in the package they are Mu at ff_cold and the noise figure and S21 at ss_hot (below). The low-range
IIP3 is 1.38 dB above its limit at ss_hot. Against run E, before the band, the band's switches, the
larger C_in, Ls at 0.2 nH and R_L at 24 ohm took 0.53 dB of S21 and added 0.42 dB of noise figure at
ss_hot, improved S11, and slowed the start-up at ss_cold from 0.56 to 0.81 us (doc/band.md).

The model's S21 rows agree closely because the model is a unilateral cascade of the two blocks it was
fitted from, at 4 GHz. Its capacitors and inductors are fixed at their 4 GHz values, so it overstates
S21 at the band's edges (by up to 2.93 dB in the high range at 5 GHz in run E); doc/model.md has the
table of an earlier run. The model has no band mode. Use the macro's S-parameters for
a system simulation across the band.

### Low-range linearity on the extracted transistors

These are from runs outside `signoff`, on the extracted core of run F with BAND low (`make two-tone`
and `make tone` after a `make signoff` on commit 61917d8, the circuit of run F), recorded in the
Low-range linearity record. The specification judges iip3_low on the model; these are the
transistors' figures beside it.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| two tones at 3.995 and 4.005 GHz, -25 dBm each, after 200 ns (`make two-tone`), IIP3 with the step not converged for IM3 (dBm) | | -1.67 | -0.82 | |
| single tone at 4 GHz, settled (design/tone_sweep.py, `make tone`), small-signal gain (dB) | 5.77 | | | |
| the same, input P1dB (dBm) | -9.87 | | | |
| the same, IIP3 from -29 to -19 dBm, settled (dBm) | 1.93 | | | |
| the same, IIP3 in the window 1 to 3 ns after the tone starts (dBm) | 0.93 | | | |

Empty cells were not run on this core. The two-tone row leaves the time step to the simulator's error
control at reltol 1e-4 (at most 5 ps), which does not converge IM3 at -25 dBm a tone, so it is no
converged IIP3 and does not show the model's row to be pessimistic at ss_cold. The single-tone sweep
at ss_cold, ss_hot and ff_cold stopped, in an earlier session on the same core, because its settling
was no single decay within the 60 ns run; the record says how. At tt the gate bias settles with a
time constant of 43 ns, and the settled IIP3 is 1.0 dB above the early one. Two tones 10 MHz apart
see mostly the early figure.

### Other figures

These come from run F, from the S-parameter files, the noise tables and the function bench's printed
figures, with BAND low. The specification sets no limit on them.

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| high-range S21 at 4 GHz (dB) | 16.24 | 15.70 | 14.58 | 17.25 |
| high-range S21, highest in the band (dB) | 16.48 | 16.00 | 15.04 | 17.35 |
| low-range S21 at 4 GHz (dB) | 5.81 | 5.16 | 4.80 | 6.70 |
| low-range S21, lowest in the band (dB) | 3.96 | 3.27 | 2.95 | 4.75 |
| S12, highest in the band, high range (dB) | -46.8 | -45.9 | -46.3 | -47.4 |
| high-range noise figure at 4 GHz (dB) | 2.19 | 1.86 | 2.85 | 1.69 |
| low-range noise figure, highest in the band (dB) | 4.81 | 4.32 | 5.96 | 3.83 |
| Mu', lowest over 0.1 to 20 GHz, both ranges | 1.040 | 1.036 | 1.036 | 1.045 |
| low-range gain, 4 GHz tone at -30 dBm, transient (dB) | 5.72 | 5.07 | 4.70 | 6.61 |

The back termination sets the output match. The follower alone shows 9 to 17 ohm, and R_bt (20.4 ohm at
tt, 18.8 ohm at ff_cold and 22.1 ohm at ss_hot, rppd) sits between C_bo and the output pad on the core.
It costs about 2.3 dB of gain against an unterminated follower, which the load and the input stage were
retuned to recover.

### The 2.4 GHz band

With BAND high, run F, extracted core, ideal supply for the first rows and the package bench for the
rows marked so. Figures are the worst over 2.4 to 2.4835 GHz (5 MHz steps); the step is at 2.44 GHz.
These rows are our own.

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S21, lowest (dB) | at least 9 (stretch 12) | 13.60 | 12.78 | 12.09 | 14.55 |
| high-range S21 at 2.44 GHz (dB) | | 13.74 | 12.92 | 12.22 | 14.69 |
| low-range S21 at 2.44 GHz (dB) | | 3.80 | 2.86 | 2.53 | 5.06 |
| high-range S11, highest (dB) | at most -8 (stretch -10) | -11.74 | -11.68 | -10.72 | -12.63 |
| low-range S11, highest (dB) | at most -8 (stretch -10) | -22.71 | -24.45 | -25.41 | -18.21 |
| high-range S22, highest (dB) | | -11.22 | -12.86 | -13.03 | -9.69 |
| high-range noise figure, highest (dB) | at most 4.5 | 2.48 | 2.19 | 3.33 | 1.84 |
| step at 2.44 GHz (dB) | 8 to 12 | 9.94 | 10.06 | 9.69 | 9.63 |
| Mu over 0.1 to 20 GHz, both ranges | above 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| package: high-range S21, lowest (dB) | at least 9 | 14.11 | 13.21 | 12.45 | 15.31 |
| package: high-range S11, highest (dB) | at most -8 | -10.07 | -9.89 | -9.03 | -11.26 |
| package: low-range S11, highest (dB) | at most -8 | -23.93 | -23.82 | -22.05 | -19.75 |
| package: high-range noise figure, highest (dB) | at most 4.5 | 2.52 | 2.23 | 3.39 | 1.86 |
| package: step at 2.44 GHz (dB) | 8 to 12 | 9.75 | 9.90 | 9.52 | 9.44 |
| package: Mu, both ranges | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| supply current, larger of the two ranges (mA) | under 20 at tt | 17.42 | 12.04 | 15.05 | 20.87 |
| high-range gain, 2.44 GHz tone at -30 dBm, 0.5 us after BAND rises (dB) | at least 9 at tt | 13.73 | | | |

The band's switches draw no supply current, so the supply current is the main band's at every corner.

In the band the high range's input match is centred near 2.7 GHz, so its S11 is highest at the
band's lower edge, 2.4 GHz. The band's S-parameter plot is under Plots.

BAND timing: BAND drives the switch gates through two inverters. In the start-up bench (run F) BAND
rises at 7 us and LOWG falls at 8 us, each through 1 kohm with a 1 ns edge. The supply current comes
back within 0.1% of its level 183 to 228 ns after BAND rises and 22 to 30 ns after LOWG falls, over
the four corners, and the levels before and after agree within 0.01%. The band_function bench reads
the band's gain from 0.5 us after BAND rises (13.73 dB at tt). The gain's own settling after a BAND
edge was not measured.

## Package

The macro is meant for a QFN with an exposed paddle. VDD comes from a decoupled board supply by one bond
wire (1 nH and 0.2 ohm). VSS and VSS_BUF each go to the paddle by downbonds worth 0.3 nH and 0.05 ohm
in effect, mutuals between their own wires included, so each pin needs several short downbonds (three
1 nH wires with k = 0.3 between neighbours would be 0.53 nH). VSS_RF's downbonds are Ls. The core
decouples VDD with 30 pF straight to VSS_BUF and 22.6 pF behind 3.9 ohm to VSS, which damps both the
supply's lead resonance near 0.8 GHz and the tie ground's own lead.

The package bench (benches/package.sp) puts the extracted macro in that package with the RF ports at
the board's ground. Run F, extracted core, BAND low (the band's package rows are in the band's table
above):

| parameter | our row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S21, lowest in the band (dB) | at least 9 | 12.18 | 10.60 | 9.57 | 14.09 |
| high-range S11, highest in the band (dB) | at most -8 | -12.70 | -11.45 | -10.64 | -14.46 |
| low-range S11, highest in the band (dB) | at most -8 | -13.84 | -12.46 | -11.76 | -14.90 |
| high-range noise figure, highest in the band (dB) | at most 4.5 | 3.17 | 2.82 | 4.14 | 2.46 |
| step at 4 GHz (dB) | 8 to 12 | 9.88 | 9.97 | 9.30 | 9.93 |
| Mu, lowest over 0.1 to 20 GHz, high range | above 1 | 1.078 | 1.105 | 1.106 | 1.035 |
| Mu, lowest over 0.1 to 20 GHz, low range | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |

The high range's Mu at ff_cold is lowest near 4.7 GHz.

`make package-sweep` varied the lead of both ground pins together on run F's extracted core, with
BAND low and high:

| ground lead of VSS and VSS_BUF (nH) | 0 | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.40 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold, high-range Mu | 1.056 | 1.056 | 1.056 | 1.056 | 1.057 | 1.057 | 1.035 | 0.757 | 0.556 |
| ff_cold, step at 4 GHz (dB) | 10.63 | 11.48 | 9.81 | 9.45 | 9.56 | 9.74 | 9.93 | 10.29 | 10.64 |
| ss_hot, high-range S21, lowest (dB) | 10.53 | 9.64 | 8.65 | 8.82 | 9.10 | 9.35 | 9.57 | 9.92 | 10.16 |
| ss_hot, high-range S11, highest (dB) | -13.37 | -12.80 | -11.96 | -11.10 | -10.62 | -10.58 | -10.64 | -10.78 | -10.91 |
| ss_hot, band's high-range S11, highest (dB) | -10.28 | -10.65 | -10.89 | -10.38 | -9.57 | -9.17 | -9.03 | -9.00 | -9.04 |

| corner | leads at which every package row holds |
|---|---|
| ff_cold | 0 to 0.30 nH (the high range's Mu is 0.884 at 0.35 nH) |
| ss_hot | 0 to 0.05 nH and 0.20 to 0.50 nH; at 0.10 and 0.15 nH the high range's S21 is 8.65 and 8.82 dB, under pkg_s21_high's 9 dB |

The package's S21 at ss_hot dips at short ground leads, as it did before the band (9.42 dB at 0.1 nH
in run E), and the band's cost took it under 9 dB there. This is open in `signoff/pending`, with the
attempts in doc/band.md. A mutual between the VSS lead and Ls at 0.3 nH (k positive when both currents
flow toward the paddle) holds every row from k = -0.1 to 0.4 at both corners. At k = -0.2 to -0.5 the
high range's Mu at ff_cold is 0.989 to 0.939, and at k = 0.5 the band's S11 at ss_hot is -7.70 dB, so
the VSS and Ls downbonds should not run side by side.

`make package-kick` kicked RFOUT with 2 mA for 20 ps inside the package, in both ranges at ff_cold and
ss_hot, with RFOUT in 50 ohm and in 0.2 nH and 0.5 ohm, on run F's core with BAND low. Every case decays;
the slowest, the high range at ff_cold with the reactive load, rings at 4.95 GHz and decays with 0.31 ns
(doc/package.md).

![Package figures against the ground lead at ff_cold and ss_hot, extracted layout](datasheet-package.png)

S21, S11 and Mu in the package against the lead of both ground pins at ff_cold and ss_hot, with the
rows' limits. Extracted layout of run F, `make package-sweep`.

## Plots

The plots are drawn by `make datasheet-plots` (design/datasheet_plots.py) from run F. Each plot
reads that run's folder: the S-parameter files, the noise tables, the start-up waveforms and the model bench's
files. The settled sweeps and the transistor two tones in the last two plots come from
design/tone_sweep.py and `make two-tone` on run F's extracted core.

![S21, S11 and S22 of both ranges at tt and ss_hot, extracted layout](datasheet-sparameters.png)

S21, S11 and S22 from 0.1 to 10 GHz in both ranges, at tt and at ss_hot, the corner with the lowest
high-range S21. Extracted layout, run F, BAND low.

![S21, S11 and S22 with BAND high at tt and ss_hot, extracted layout](datasheet-band-sparameters.png)

S21 and S11 of both ranges and S22 of the high range with BAND high, from 2 to 3 GHz, at tt and at
ss_hot, the corner with the lowest band S21, with the 2.4 to 2.4835 GHz band shaded and the rows'
limits. Extracted layout, run F (5 MHz points over the band, 50 MHz outside it).

![High-range noise figure at every corner, extracted layout](datasheet-noise-figure.png)

High-range noise figure over the band at every corner, with the source resistor at 290 K. Extracted
layout, run F, BAND low.

![Input-stage and supply current after the supply ramp at every corner, extracted layout](datasheet-startup.png)

M1's current (top) and the supply current (bottom) during the first 1.5 us from the start of the
0.1 us supply ramp, high range, at every corner. Extracted layout, run F (the start-up bench's own
waveform file of each corner).

![Supply current through the BAND and LOWG edges at every corner, extracted layout](datasheet-band-timing.png)

Supply current from 6.5 to 9 us of the start-up bench at every corner, with BAND rising at 7 us and
LOWG falling at 8 us, and the change after each edge with its settling time to 0.1%. Extracted layout,
run F.

![Low-range gain against input power at 4 GHz, every corner, extracted layout and model](datasheet-compression.png)

Low-range gain of a 4 GHz single tone against the available input power at every corner. The model
bench's transistor levels (early windows, 1 to 3 ns after the tone starts, extracted layout) and the
model fitted from them come from run F. The settled sweep (after 50 ns of tone, extracted layout) is
drawn at tt alone, from `make tone` on run F's core; at the other corners it did not settle within its
run (Low-range linearity record).

![Low-range two-tone fundamental and IM3 at every corner, model and extracted layout](datasheet-iip3.png)

Fundamental and IM3 output power of the model for two tones at 3.995 and 4.005 GHz at -35, -30 and
-25 dBm a tone (run F), with lines of slope 1 and 3 through the levels at or below -20 dBm and the
IIP3 where they cross, which each panel's title gives (-2.33, -1.74, -3.55 and -0.65 dBm). The row
iip3_low takes the -25 dBm level alone, 0.06 to 0.07 dB lower (table above). The model bench's early
single-tone gains at tt, ss_hot and ff_cold rise from -29 to -24 dBm before they fall (at ss_hot 4.65,
4.68 and 4.61 dB), not at ss_cold, and the fit through those three levels gives the larger cubic term,
so the row is pessimistic at those three corners (at tt -2.39 dBm against 0.93 dBm in the tone sweep's
own 1 to 3 ns window). The open
markers at ss_cold and ss_hot are the transistors of the extracted layout at -25 dBm a tone, from
`make two-tone`, taken with the step not converged for IM3 (Low-range linearity on the extracted
transistors); they do not show the row to be pessimistic at ss_cold. The dotted line is the
specification's limit.

The layout plot is in the README (doc/layout.png, drawn by `make layout-plot` from the built GDS).

## Not characterised

- The high range's linearity (P1dB and IIP3) has no specification row and was not run.
- The low range's IIP3 on transistors has no two-tone figure converged for IM3: two tones were run
  at ss_cold and ss_hot only, with the step not converged; tt and ff_cold have the model's figure
  and the single-tone sweep.
- The extraction is capacitance only. Wire resistance inside the core is not extracted.
- The coils and pads are models (Q of 10 at 4 GHz, 150 fF), not extracted or measured parts. The
  package is a lumped model of its leads (Package, above), and ESD protection is not included.
- Mismatch was run at tt only, with ten samples, and only for start-up and the transient gain.
- The time the gain takes to settle after a LOWG or BAND edge was not measured; the supply current's
  settling after both edges is in the BAND timing plot. The transient gain benches read the gain
  0.5 us after the edge.
- Supply rejection and the noise figure outside the band were not characterised.
- In the 2.4 GHz band nothing was run for linearity, mismatch, the crossings or the model, and the
  kicked transient ran with BAND low only; the package sweep covers both bands. The band's gain after
  a BAND edge is read 0.5 us after the edge, at tt only.
- The Verilog-A model is fitted at 4 GHz only and is unilateral; its S21 at the band's edges is off
  by up to 2.93 dB (high range, 5 GHz, ss_cold, run E). It has no S12 or S22, and its noise term is fitted at 4 GHz only.
