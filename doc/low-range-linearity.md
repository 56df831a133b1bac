# Low-range linearity

In the low range (LOWG high) the range switch brings in Rf_lo from d2 to g1 and the AC-coupled
shunt R_sh at d2. R_sh takes most of the 10 dB step after M1, so M1 still carries nearly its
high-range signal current. Its own linearity, together with the buffer's, therefore sets the low
range's IIP3. The specification's row iip3_low (at least -5 dBm for two tones at 3.995 and
4.005 GHz) is judged on the Verilog-A model, whose third-order term will come from a single-tone
sweep of this kind. This note records where the transistors compress before that model exists.

Every figure here is from the schematic: transistors with junction areas, estimated wire loads and
estimated MIM bottom plates. None is from an extracted layout or from the model. The macro files
are those of commit d88e150 (the sweep prints their digest, 520808081e4f).

## Testbench

`design/tone_sweep.py` writes one ngspice deck per drive level under `build/tone/<corner>/`:

- The whole macro `dewal`, with VDD from a source at the corner's supply, LOWG through 1 kohm from
  the same level, VSS at ground and VSS_RF at ground through an ammeter for the M1 current.
- RFIN is driven from a 50 ohm source and RFOUT is loaded with 50 ohm.
- The corners are those of the locked limits file, with the kit's `mos_<process>`, `res_<typ, wcs,
  bcs>` and `cap_<typ, wcs, bcs>` libraries and the options `method=gear reltol=1e-4 chgtol=1e-16`.
- Each level is one transient from the operating point. The 4 GHz tone starts at t = 0, and the run
  lasts 70 ns with a step of at most 5 ps (50 points a period). The error control picks about 5 ps
  by itself at this reltol, so a looser limit saves little.
- The complex fundamentals of v(RFOUT), of M1's gate-source voltage and of d2 are taken over
  windows of 40 periods and divided by the source's own fundamental in the same window, so the
  phase reference is exact.
- Gain is the transducer gain 2|V(RFOUT)|/|E|, and power is the available power of the 50 ohm
  source.
- `dewal.tone` fits the complex describing function, amplitude and phase, over the five levels at
  or below -19 dBm (-40, -32, -26, -22 and -19 dBm). There the gain is at most 0.1 dB below its
  small-signal value at every corner, and the top of the fit lies at least 19 dB below the
  extrapolated IIP3.

The drive steps are -40, -32, -26, -22, -19, -16, -13, -10, -8, -6, -4, -2, 0 and +3 dBm.
The sweep stops at +3 dBm, 8 dB or more above every P1dB, because the time step collapses above
+4 dBm at ss_cold (see the note on that trap).

## Results

All four corners were run by one command, `make tone-corners`, which is
`python3 design/tone_sweep.py --corner tt --corner ss_cold --corner ss_hot --corner ff_cold`
with two ngspice runs at once. Gain and P1dB are those of the settled tone.

| corner | process, supply, temperature | small-signal gain | input P1dB | extrapolated IIP3 | fit residual | levels fitted |
|---|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C | 5.84 dB | -6.67 dBm | 3.88 dBm | 6.8e-6 | 5, -40 to -19 dBm |
| ss_cold | ss, 1.08 V, -40 C | 5.56 dB | -9.48 dBm | 0.68 dBm | 2.6e-5 | 5, -40 to -19 dBm |
| ss_hot | ss, 1.08 V, 105 C | 5.20 dB | -9.29 dBm | 0.53 dBm | 1.4e-5 | 5, -40 to -19 dBm |
| ff_cold | ff, 1.32 V, -40 C | 6.17 dB | -5.35 dBm | 5.58 dBm | 3.9e-6 | 5, -40 to -19 dBm |

The extrapolated IIP3 reaches -5 dBm at every corner. The lowest is 0.53 dBm at ss_hot, 5.5 dB
above the limit. The cubic term lies 154 to 165 degrees from the linear one, so it is mostly
compressive with a quadrature part of about 20 degrees. The fit residual is the rms misfit of the
describing function relative to |a1|.

![Gain against available input power at 4 GHz, low range, every corner](low-range-compression.png)

The plot was made by `python3 design/tone_sweep.py --plot` from the four CSV files of the run above
(`build/tone/<corner>.csv`, with power, settled gain and phase, the last window's gain, its drift
and the M1 current).

| corner | CPU time (one thread) | wall time (two runs at once) |
|---|---|---|
| tt | 590 s | 329 s |
| ss_cold | 707 s | 400 s |
| ss_hot | 532 s | 295 s |
| ff_cold | 528 s | 298 s |

A corner takes 9 to 12 minutes of CPU, more than the few minutes we aimed at. A small level needs
about 14 000 steps of 1.6 ms, and the levels above -2 dBm need 3 to 7 times as many. Shorter
settling would miss the gate bias's slow drift described next.

## Settling of the gate bias

A large tone moves the mean of g1 as soon as it starts. Only R_G (5 kohm) restores it, against the
gate node's capacitance with its Miller terms, and the sweeps show a time constant of 51 to 62 ns
over the corners (73 ns late in a longer run). The slow part of the response is expansive, so
the IIP3 read from a window too early comes out low.

- Every run used 60 ns of settling before its last window (windows ending at 50, 60 and 70 ns).
- The top levels were still drifting at the end, by 0.04 to 0.09 dB per 10 ns depending on the
  corner.
- The sweep therefore extrapolates the last three windows as a geometric decay, with one ratio per
  signal fitted over the small levels, and reports the settled value.
- Check at tt, once: `python3 design/tone_sweep.py --corner tt --settle 200 --out build/tone/settle200`
  gave an IIP3 of 4.09 dBm (3.90 dBm from its last window alone) and a P1dB of -6.66 dBm, against
  3.88 dBm and -6.67 dBm with 60 ns. Longer settling moved the IIP3 by 0.21 dB.

## Two tones

Two tones at 3.995 and 4.005 GHz beat at 10 MHz, and the gate bias follows that beat only in part.
Their IM3 therefore sees mostly the fast cubic term, not the settled one. We checked this with a
scratch deck outside the project, made from the sweep's deck at each corner with two sources in
series, each at -25 dBm available, run for 300 ns. IM3 was taken at 3.985 and 4.015 GHz over the
200 ns from 100 to 300 ns. An empty bin at 3.990 GHz stayed 27 dB or more below the IM3.

| corner | settled single tone | single tone, window at 5 to 15 ns | two tones at -25 dBm each |
|---|---|---|---|
| tt | 3.88 dBm | 1.47 dBm | 1.21 to 1.31 dBm |
| ss_cold | 0.68 dBm | -1.34 dBm | -1.57 to -1.54 dBm |
| ss_hot | 0.53 dBm | -0.68 dBm | -0.85 to -0.82 dBm |
| ff_cold | 5.58 dBm | 2.74 dBm | 2.41 to 2.59 dBm |

The two-tone IIP3 reaches -5 dBm at every corner, with 3.4 dB to spare at ss_cold. It lies 0.1 to
0.35 dB below the early window and 1.4 to 3.2 dB below the settled single tone. A model whose g3 is
fitted to the settled single tone will overstate the two-tone IIP3 by that much. Its g3 should come
from the early window, or be checked against two tones.

## What sets it

The output ratio is the product of three factors: the input network to M1's gate-source voltage,
M1 and M2 to d2, and the buffer to RFOUT. For small drive their relative cubic terms (a3/a1,
referred to the source EMF) add as complex numbers. The sweep fits each factor alone, settled.

| corner | input network | M1 and M2 to d2 | buffer to RFOUT |
|---|---|---|---|
| tt | 9.67 dBm, 0.36 /V2 at 55 deg | 5.53 dBm, 0.93 /V2 at -135 deg | 6.04 dBm, 0.83 /V2 at -171 deg |
| ss_cold | 7.16 dBm, 0.64 /V2 at 51 deg | 2.88 dBm, 1.72 /V2 at -141 deg | 2.64 dBm, 1.81 /V2 at -171 deg |
| ss_hot | 6.76 dBm, 0.70 /V2 at 21 deg | 1.94 dBm, 2.13 /V2 at -155 deg | 3.26 dBm, 1.57 /V2 at -175 deg |
| ff_cold | 10.64 dBm, 0.29 /V2 at 59 deg | 6.67 dBm, 0.72 /V2 at -130 deg | 7.98 dBm, 0.53 /V2 at -169 deg |

Each entry is the IIP3 the factor would give alone, then |a3/a1| and its angle. M1 with its
cascode and the buffer carry about equal shares, and at ss_cold the buffer's is slightly the
larger. The input network's term is partly expansive and cancels a little of the other two.

We reran tt once each with two scratch copies of the macro files, outside the project
(`python3 design/tone_sweep.py --corner tt --jobs 1 --ip COPY --out COPY_RUN`):

| tt, settled | small-signal gain | P1dB | IIP3 | early window | M1 and M2 factor | buffer factor |
|---|---|---|---|---|---|---|
| as designed | 5.84 dB | -6.67 dBm | 3.88 dBm | 1.47 dBm | 5.53 dBm | 6.04 dBm |
| R_sh branch removed (C_s3, its bottom plate and R_sh) | 12.39 dB | -11.73 dBm | -1.03 dBm | -1.46 dBm | 1.61 dBm | 0.48 dBm |
| Rf_lo removed (with C_s1 and its bottom plate) | 7.84 dB | -8.43 dBm | 2.00 dBm | -0.03 dBm | 4.01 dBm | 4.27 dBm |

- Without R_sh the gain rises by 6.5 dB and the IIP3 falls by 4.9 dB. All three factors get worse,
  the buffer's most (6.04 to 0.48 dBm), because the swing at d2 and at the output grows with the
  gain. R_sh buys most of the low range's linearity.
- Without Rf_lo the gain rises by 2 dB and the IIP3 falls by 1.9 dB (1.5 dB in the early window),
  so its feedback buys about as much IIP3 as the gain it removes.

## Budget for M1's third-order term

An IIP3 of -5 dBm corresponds to |a3/a1| = 10.5 /V2 for the whole amplifier, referred to the
source EMF. The two-tone figure at ss_cold (-1.56 dBm) corresponds to about 4.8 /V2, so the total
cubic term can grow by a factor of 2.2 before the row fails. If all of that growth came from the
factor of M1 and M2 to d2, in phase with the total, the factor could gain about 5.7 /V2 at ss_cold,
where it is 1.7 /V2 settled now. A change that moves the step from R_sh toward Rf_lo, or lowers
M1's current, must be checked against that figure by rerunning the sweep and the two-tone check.
