# Low-range linearity

In the low range (LOWG high) the range switch brings in Rf_lo from d2 to g1 and the AC-coupled
shunt R_sh at d2. R_sh takes most of the 10 dB step after M1, so M1 still carries nearly its
high-range signal current. Its own linearity, together with the buffer's, therefore sets the low
range's IIP3. The specification's row iip3_low (at least -5 dBm for two tones at 3.995 and
4.005 GHz) is judged on the Verilog-A model, whose third-order term the model bench fits from a
single-tone sweep on the extracted transistors (doc/model.md). This record checks that figure on
transistors outside `signoff`: a settled single-tone sweep at every corner and two tones at the two
slow corners.

Every figure in the sections up to "What sets it" is from the extracted core (Magic, capacitance
only) of run B, `signoff run signoff/dewal.toml` on commit df5ff36
(build/signoff/dewal/netlists/dewal_core.spice), inside the macro's coils and pads. Both scripts
copy the macro files and that core into their run folder and print the digest of the copy,
42de602cbcd7; the circuit is that of run A (commit 33266fd). None of these figures is from the
model except where a column says so. The last section keeps the earlier record on the schematic.

## On the band's core (run F)

The band (commit 4fe032c) added the switched output resonator at d2, a larger C_in and the coil boost's
switch at the input, moved Ls to 0.2 nH and R_L to 24 ohm, and left the follower and the range switch
as they were. Both scripts were run again, with BAND low, on the extracted core of a `make signoff`
on commit 61917d8, whose circuit is run F's (the later commits changed comments and records only):
build/signoff/dewal/netlists/dewal_core.spice, digest 66ed119a65b1, macro files 674e426addad.

`make two-tone` ran both slow corners at once, one ngspice run each, alongside the tt sweep below
(four ngspice runs on the machine): 3265 s of CPU and 1855 s of wall time in all.

| corner | gain at -25 dBm a tone | IIP3, two tones, transistors, step not converged for IM3 | the two sides | empty bin at 3.990 GHz | M1 current | model bench's iip3_low, same run |
|---|---|---|---|---|---|---|
| ss_cold | 5.02 dB | -1.67 dBm | -1.66 / -1.50 dBm | -104.9 dBm | 5.25 mA | -1.80 dBm |
| ss_hot | 4.66 dB | -0.82 dBm | -0.81 / -0.71 dBm | -112.1 dBm | 6.35 mA | -3.62 dBm |

The two-tone IIP3 and its two sides are not converged figures. `make two-tone` caps the step at 5 ps
and leaves it otherwise to the simulator's error control at reltol 1e-4, which does not converge IM3
at -25 dBm a tone, where the products lie 46.7 dB (ss_cold) and 48.4 dB (ss_hot) under the tones.
These runs therefore do not show the model bench's row to be pessimistic at ss_cold. At ss_hot the
model bench's early single-tone gains rise from -29 to -24 dBm before they fall (4.65, 4.68 and
4.61 dB), and the fit through those three levels gives the larger cubic term (doc/datasheet.md,
Plots); the row is pessimistic there, and 1.38 dB inside its limit.

`make tone` (the single-tone sweep at tt) ran at the same time, two ngspice runs at once: 4317 s of
CPU and 2191 s of wall time.

| figure at tt | run F | run E |
|---|---|---|
| single tone, small-signal gain (dB) | 5.77 | 5.59 |
| single tone, input P1dB (dBm) | -9.87 | -9.92 |
| single tone, IIP3 settled (dBm) | 1.93 | 0.99 |
| single tone, IIP3 from the last window, 50 to 60 ns (dBm) | 1.65 | |
| single tone, IIP3 in the window 5 to 15 ns (dBm) | 1.11 | |
| single tone, IIP3 in the window 1 to 3 ns (dBm) | 0.93 | -0.40 |
| gate bias settling time constant (ns) | 43 | 45 |
| fit residual over -29 to -19 dBm | 4.2e-4 | |
| the model bench's iip3_low, same run (dBm) | -2.39 | -0.46 |

The stage figures of the sweep at tt are 4.31 dBm for the input network to M1's gate-source voltage,
2.35 dBm for M1 and M2 to d2 and 4.70 dBm for the buffer to RFOUT, each alone.

The model bench's iip3_low at tt, -2.39 dBm, is 3.32 dB below the sweep's own 1 to 3 ns window, the
window the model bench reads. The model bench's transistor levels (3 ns runs at at most 10 ps a step)
give 5.684, 5.716 and 5.667 dB at -29, -24 and -19 dBm: the gain rises from the lowest level to the
next, as it does at ss_hot (4.647, 4.677, 4.609 dB) and ff_cold (6.589, 6.612, 6.569 dB) but not at
ss_cold (5.059, 5.056, 4.956 dB), and a fit through such three levels gives the larger cubic term. The
sweep's 1 to 3 ns window, from 60 ns runs at at most 5 ps a step, gives 5.77 dB at each of those levels.
In run E the two agreed within 0.15 dB. Why the short runs' lowest level reads low on this core was not
looked into here; it makes the row pessimistic at tt, ss_hot and ff_cold, and the row is met at every
corner (worst -3.62 dBm at ss_hot).

The sweep was not run at ss_cold, ss_hot and ff_cold in this run. In an earlier session, on the same
extracted core (the same digest), the sweep stopped at those three corners with "settling ... is no
single decay": the ratio per window fitted over the small levels was 0.850+0.093j at ss_cold,
0.886+0.098j at ss_hot and 0.599+0.186j at ff_cold, each with an imaginary part above the tenth of its
real part that design/tone_sweep.py accepts. The logs of that session were not kept. Sweeps with a
longer settling time (150 ns) were started and stopped unfinished, as a corner would have taken several
CPU hours. So there is no settled single-tone figure on run F's core at those corners, and no
two-tone figure converged for IM3; the model bench's rows are the low range's linearity figures there.

## On the back-terminated output (run E)

The back-terminated output (commit 7b02cd8) kept the follower's size and bias but put 20.4 ohm between
it and the output pad, and moved R_L, Ls, Rf, the range switch and the damping resistor. Both scripts
were run again on run E's extracted core (`make signoff` on commit 7b02cd8,
build/signoff/dewal/netlists/dewal_core.spice, macro files a1cde29ea882), with the testbenches
described below. The four corners of the single-tone sweep ran as four commands at once, two ngspice
runs each, and took 1352 to 1836 s of wall time (2621 to 3544 s of CPU a corner); the two tones at
-25 dBm a tone took 1098 and 1126 s a corner, 18.8 minutes in all.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| single tone, small-signal gain (dB) | 5.59 | 4.97 | 4.59 | 6.46 |
| single tone, input P1dB (dBm) | -9.92 | -11.64 | -11.17 | -9.48 |
| single tone, IIP3 settled (dBm) | 0.99 | -1.42 | -0.86 | 1.30 |
| single tone, IIP3 in the window 1 to 3 ns (dBm) | -0.40 | -2.57 | -1.60 | 0.01 |
| gate bias settling time constant (ns) | 45 | 58 | 58 | 54 |
| two tones, IIP3 (dBm) | | -2.68 | -1.66 | |
| the model bench's iip3_low, same run (dBm) | -0.46 | -2.61 | -1.65 | -0.02 |

Every figure reaches -5 dBm, the lowest being the two tones at ss_cold, -2.68 dBm, 0.07 dB below the model.
Against run B the small-signal gain is 0.7 to 1.7 dB lower, mostly the termination's divider, and the
IIP3 at ss_cold is 0.05 dB lower settled and 0.36 to 0.37 dB lower early and with two tones. At ss_hot the follower's source swings 86 mV at the fit's top
level (-19 dBm) against 113 mV of sink headroom (the model bench's line). The stage figures of the sweep
(IIP3 of each stage alone, ss_cold) are 1.68 dBm for M1 and M2 to d2 and 0.42 dBm for the buffer to RFOUT.

The sections below describe the testbenches and keep run B's record.

## Single-tone testbench

`design/tone_sweep.py` writes one ngspice deck per drive level under `build/tone/extracted/<corner>/`:

- The whole macro `dewal` with the extracted core in place of ip/dewal_core.spice. VDD comes from a
  source at the corner's supply, LOWG through 1 kohm from the same level, VSS is at ground and
  VSS_RF at ground through an ammeter for the M1 current.
- RFIN is driven from a 50 ohm source and RFOUT is loaded with 50 ohm.
- The corners are those of the locked limits file, with the kit's `mos_<process>`, `res_<typ, wcs,
  bcs>` and `cap_<typ, wcs, bcs>` libraries and the options `method=gear reltol=1e-4 chgtol=1e-16`.
- Each level is one transient from the operating point. The 4 GHz tone starts at t = 0 and the run
  lasts 60 ns with a step of at most 5 ps.
- The complex fundamentals of v(RFOUT), of M1's gate-source voltage and of d2 are taken over
  windows of 40 periods (10 ns) ending at 40, 50 and 60 ns and divided by the source's own
  fundamental in the same window, so the phase reference is exact. Two early windows, 1 to 3 ns
  (the model bench's) and 5 to 15 ns, are read from the same runs.
- Gain is the transducer gain 2|V(RFOUT)|/|E|, and power is the available power of the 50 ohm
  source.
- The drive levels are -29, -24, -19, -12, -7, -4 and -1 dBm. `dewal.tone` fits the complex
  describing function a1 + a3*|A|^2 over the three levels at or below -19 dBm, the model bench's
  three levels.
- The three last windows are extrapolated as a geometric decay, with one ratio per signal fitted
  over the small levels, and the sweep reports the settled value. The tests in
  tests/test_tone_settle.py give that extrapolation a known answer.

## Single-tone results

All four corners were started at once, each as
`python3 design/tone_sweep.py --corner CORNER --core build/signoff/dewal/netlists/dewal_core.spice`,
which is `make tone-corners` split by corner, with two ngspice runs at once per corner (eight on the
machine's eight cores).

| corner | process, supply, temperature | small-signal gain | input P1dB | IIP3, settled | IIP3, last window (50 to 60 ns) | IIP3, 5 to 15 ns | IIP3, 1 to 3 ns | fit residual | cubic term against linear |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C | 6.88 dB | -9.30 dBm | 1.46 dBm | 1.02 dBm | 0.52 dBm | 0.37 dBm | 1.2e-5 | -157.4 deg |
| ss_cold | ss, 1.08 V, -40 C | 6.66 dB | -11.56 dBm | -1.37 dBm | -1.75 dBm | -2.15 dBm | -2.21 dBm | 3.5e-5 | -162.2 deg |
| ss_hot | ss, 1.08 V, 105 C | 6.27 dB | -10.98 dBm | -0.77 dBm | -0.98 dBm | -1.19 dBm | -1.25 dBm | 1.8e-5 | -162.1 deg |
| ff_cold | ff, 1.32 V, -40 C | 7.14 dB | -7.90 dBm | 2.53 dBm | 2.10 dBm | 1.54 dBm | 1.34 dBm | 1.4e-5 | -152.5 deg |

Every IIP3 reaches -5 dBm. The lowest is at ss_cold, -2.21 dBm in the earliest window and
-1.37 dBm settled. The cubic term lies 152 to 162 degrees from the linear one, so it is mostly
compressive. The fit residual is the rms misfit of the describing function relative to |a1|. The
model bench's own transistor levels (3 ns runs) gave 0.50, -2.06, -1.19 and 1.33 dBm in the same
1 to 3 ns window (doc/model.md), within 0.15 dB of this sweep's early window. That bench runs
3 ns at at most 10 ps a step, this sweep 60 ns at at most 5 ps.

![Gain against available input power at 4 GHz, low range, every corner, extracted core](low-range-compression.png)

The plot was made by `python3 design/tone_sweep.py --plot --out build/tone/extracted` from the four
CSV files of the run above (`build/tone/extracted/<corner>.csv`: power, settled gain and phase, the
last window's gain, its drift, the M1 current and the netlist). The datasheet's compression plot
draws the same sweeps with the model.

| corner | CPU time (one thread) | wall time (two runs at once) |
|---|---|---|
| tt | 2029 s | 1038 s |
| ss_cold | 2703 s | 1392 s |
| ss_hot | 1975 s | 1028 s |
| ff_cold | 2063 s | 1063 s |

A corner takes 33 to 45 minutes of CPU on the extracted core. With tt run alone on an otherwise
quiet machine in an earlier session, the same sweep took 1573 s of CPU and 794 s of wall time.

## Settling of the gate bias

A large tone moves the mean of g1 as soon as it starts. Only R_G (5 kohm) restores it, against the
gate node's capacitance with its Miller terms. The sweeps show a decay of 0.83 to 0.85 per 10 ns
window, a time constant of 52 to 61 ns over the corners. The slow part of the response is
expansive, so the IIP3 read early comes out lower than the settled one, by 0.48 dB (ss_hot) to
1.19 dB (ff_cold) between the 1 to 3 ns window and the settled figure. At the top level (-1 dBm)
the last window still moved by 0.03 to 0.05 dB per 10 ns. The model bench takes its g3 from the
early window, which is the lower and the nearer to two tones (next section).

## Two tones

Two tones at 3.995 and 4.005 GHz beat at 10 MHz, and the gate bias follows that beat only in part,
so their IM3 sees mostly the fast cubic term. `make two-tone` (design/two_tone.py) runs them on the
extracted transistors:

- The same macro, corner libraries, options and 50 ohm source and load as the single tone, with two
  sources in series, each at -25 dBm available. One run a corner, from the operating point.
- 200 ns of settling, then a 200 ns window, at most 5 ps a step. The window holds whole periods of
  both tones and both products; the script checks that each source gives its nominal EMF. Every
  two-tone figure in this record was taken with these settings, which do not converge IM3 at
  -25 dBm a tone (On the band's core).
- The IIP3 is P_in + (P_tone - P_IM3)/2 from the weaker output tone and the stronger of the
  products at 3.985 and 4.015 GHz, as the model bench takes it. An empty bin at 3.990 GHz must lie at least 10 dB
  below the IM3, or the run fails.
- The script reads the model bench's iip3_lo_dbm at the same corner from run B's folder and prints
  the difference.

| corner | gain at -25 dBm a tone | IIP3, two tones, transistors | empty bin at 3.990 GHz | mean of g1, last 20 ns less first 20 ns of the window | M1 current | model (run B) | model less transistors |
|---|---|---|---|---|---|---|---|
| ss_cold | 6.54 dB | -2.31 dBm | -106.6 dBm | -0.089 mV | 5.21 mA | -2.09 dBm | +0.22 dB |
| ss_hot | 6.17 dB | -1.32 dBm | -114.2 dBm | -0.068 mV | 6.32 mA | -1.22 dBm | +0.10 dB |

The two runs went at once and took 1910 s of CPU in all and 957 s of wall time. The two sides
(lower tone with the product below it, upper tone with the product above) gave -2.27 and -2.31 dBm at
ss_cold, -1.26 and -1.32 dBm at ss_hot; the table takes the lower.

The transistors meet the limit with two tones, with 2.69 dB to spare at ss_cold. Two tones lie
0.07 to 0.10 dB below the single tone's 1 to 3 ns window and 0.55 to 0.94 dB below its settled
figure. The model, fitted from the early window, is 0.1 to 0.2 dB optimistic against them, small
against the 2.7 dB margin. A g3 fitted to the settled single tone would have been 0.6 to 0.9 dB
optimistic at these two corners.

## What sets it

The output ratio is the product of three factors: the input network to M1's gate-source voltage,
M1 and M2 to d2, and the buffer to RFOUT. For small drive their relative cubic terms (a3/a1,
referred to the source EMF) add as complex numbers. The sweep fits each factor alone, settled.

| corner | input network | M1 and M2 to d2 | buffer to RFOUT |
|---|---|---|---|
| tt | 8.90 dBm, 0.43 /V2 at 21 deg | 3.57 dBm, 1.47 /V2 at -146 deg | 3.72 dBm, 1.42 /V2 at -170 deg |
| ss_cold | 5.49 dBm, 0.94 /V2 at 14 deg | 1.08 dBm, 2.60 /V2 at -152 deg | 0.44 dBm, 3.02 /V2 at -172 deg |
| ss_hot | 4.65 dBm, 1.14 /V2 at 1 deg | 0.10 dBm, 3.26 /V2 at -162 deg | 2.57 dBm, 1.84 /V2 at -172 deg |
| ff_cold | 11.00 dBm, 0.27 /V2 at 27 deg | 4.51 dBm, 1.18 /V2 at -139 deg | 5.13 dBm, 1.02 /V2 at -169 deg |

Each entry is the IIP3 the factor would give alone, then |a3/a1| and its angle. M1 with its
cascode and the buffer carry about equal shares. At ss_cold the buffer's is the larger, at ss_hot
M1's. The input network's term is partly expansive and cancels a little of the other two.

## Budget for the third-order term

An IIP3 of -5 dBm corresponds to |a3/a1| = 10.5 /V2 for the whole amplifier, referred to the
source EMF. The two-tone figure at ss_cold (-2.31 dBm) corresponds to about 5.7 /V2, so the total
cubic term can grow by a factor of about 1.9 before the row fails. A change that moves the step from
R_sh toward Rf_lo, or lowers M1's current or the follower's, must be checked against that figure by
rerunning the sweep and `make two-tone`.

## Earlier record on the schematic

Before the core was drawn, the same sweep ran on the schematic (transistors with junction areas,
estimated wire loads and estimated MIM bottom plates; macro files of commit d88e150, digest
520808081e4f) with 14 levels from -40 to +3 dBm, 60 ns of settling and five fitted levels. That
circuit was later re-centred for the drawn core (doc/recentring.md), so these figures describe an
earlier design and are kept for the experiments below.

| schematic, d88e150 | small-signal gain | input P1dB | IIP3, settled | IIP3, 5 to 15 ns | two tones, -25 dBm each (scratch deck, 300 ns) |
|---|---|---|---|---|---|
| tt | 5.84 dB | -6.67 dBm | 3.88 dBm | 1.47 dBm | 1.21 to 1.31 dBm |
| ss_cold | 5.56 dB | -9.48 dBm | 0.68 dBm | -1.34 dBm | -1.57 to -1.54 dBm |
| ss_hot | 5.20 dB | -9.29 dBm | 0.53 dBm | -0.68 dBm | -0.85 to -0.82 dBm |
| ff_cold | 6.17 dB | -5.35 dBm | 5.58 dBm | 2.74 dBm | 2.41 to 2.59 dBm |

The extracted core's low range has 1.0 to 1.1 dB more gain than that schematic, and its settled
IIP3 is 1.3 to 3.1 dB lower. At tt both the M1 and M2 factor (5.53 to 3.57 dBm) and the buffer's
(6.04 to 3.72 dBm) fell by about 2 dB. These runs do not separate the re-centring's changes from
the extraction's parasitics.

On that schematic at tt, two scratch copies of the macro files outside the project were run once
each (`python3 design/tone_sweep.py --corner tt --jobs 1 --ip COPY --out COPY_RUN`, settled):

| tt, schematic | small-signal gain | P1dB | IIP3 | 5 to 15 ns | M1 and M2 factor | buffer factor |
|---|---|---|---|---|---|---|
| as designed | 5.84 dB | -6.67 dBm | 3.88 dBm | 1.47 dBm | 5.53 dBm | 6.04 dBm |
| R_sh branch removed (C_s3, its bottom plate and R_sh) | 12.39 dB | -11.73 dBm | -1.03 dBm | -1.46 dBm | 1.61 dBm | 0.48 dBm |
| Rf_lo removed (with C_s1 and its bottom plate) | 7.84 dB | -8.43 dBm | 2.00 dBm | -0.03 dBm | 4.01 dBm | 4.27 dBm |

- Without R_sh the gain rose by 6.5 dB and the IIP3 fell by 4.9 dB. All three factors got worse,
  the buffer's most, because the swing at d2 and at the output grows with the gain. R_sh buys most
  of the low range's linearity.
- Without Rf_lo the gain rose by 2 dB and the IIP3 fell by 1.9 dB, so its feedback buys about as
  much IIP3 as the gain it removes.

These two slips were not run on the extracted core. doc/model.md uses them, as sums and not runs,
to explain why the iip3 fault is a dropped LOWG inverter instead.
