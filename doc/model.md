# Behavioural model and its bench

The specification judges three rows on a Verilog-A model of Dewal: iip3_low (at least -5 dBm for
two tones at 3.995 and 4.005 GHz in the low range), model_s21_high and model_s21_low (the model's
S21 at 4 GHz within 1 dB of the transistors' in each range). The model is model/dewal_lna.va,
compiled by `make model` with OpenVAF into build/dewal_lna.osdi. Its terms are fitted at each
corner by the model bench, benches/model.py, which signoff runs as the command bench `model` on the
extracted core (cell dewal_core, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST). The README's section
Behavioural model lists the terms and where each is fitted from.

Every figure here names its run. "Extracted" means the Magic extraction (capacitance only) of the
drawn core inside the macro's coils and pads; "model" means the compiled Verilog-A model.

## The bench

The bench writes its own .spiceinit (the kit's OSDI files, and build/dewal_lna.osdi for the model
decks), reads nothing from another bench and keeps no cache. Its steps, at one corner:

1. **Split.** dewal/core_split.py cuts the extracted core's d2 net in two: the buffer's side
   (C_bg and every wire capacitance from d2 to a buffer net, xbuffer_g3, xbuffer_g3s, xbuffer_s3
   and rfout) goes to a port D2B, the rest stays on D2S. The bias generator still feeds both
   blocks, so each block runs at its own operating point. A wrapper copies the macro from
   ip/dewal.spice around the split core, without its pads.
2. **Reference.** The whole macro with its pads on the unsplit extracted core: the operating point
   (the follower's source voltage V(s3), the sink finger's Vdsat and the pad capacitance), then
   S-parameters from 3.1 to 5 GHz in 0.1 GHz steps in both ranges.
3. **Buffer alone.** Port 1 at D2B, port 2 at RFOUT: its y21 gives gbuf, its y22 less the pad gives
   gob with cob or lob, and its input admittance with the pad and 50 ohm at RFOUT gives the load on
   d2.
4. **Input stage.** Port 1 at RFIN, port 2 at D2S through a 1 F block, with the buffer's input
   admittance as a shunt at D2S and D2B shorted: y11 - y12*y21/y22 gives gin with cin or lin by the
   sign of the susceptance (design review, finding 5), |y21| gives g1, y22 gives gout with cout or
   lout. A noise run at D2S, with the source resistor at 290 K, gives the input noise current.
5. **Single tone on transistors.** The whole extracted macro in the low range at -29, -24 and
   -19 dBm available at 4 GHz, each from its operating point, 3 ns long with a step of at most
   10 ps. The complex describing function over the window from 1 to 3 ns (8 periods) is fitted by
   dewal.tone to a1 + a3*|A|^2; g3 = g1*|a3/a1|/|h_in|^2 with h_in the input network's ratio at the
   lowest level.
6. **Model.** The model alone in the 50 ohm system with the two pads: S-parameters in both ranges
   (s21_err_hi_db and s21_err_lo_db are the differences from the reference at 4 GHz), two tones at
   -35, -30 and -25 dBm each (20 ns of settling, then a 200 ns window; iip3_lo_dbm is the lower
   tone and the higher IM3 product at -25 dBm each), and single tones from -29 to -10 dBm for the
   compression plot.

The bench exits non-zero when a simulation fails, an operating point does not converge, a record
is short or garbled, or a fit has too few points. It prints the follower's swing at -19 dBm against
the sink's headroom at every corner, and says so where the sink leaves saturation (see
doc/notes/model-follower-check.md; this does not happen in the design).

The split and the fit are in dewal/core_split.py and dewal/model_fit.py, with pytest cases in
tests/test_core_split.py and tests/test_model_fit.py (a known network whose terms are known, an
inductive input, and missing or garbled block results, which must fail), and the compiled model's
own cases in tests/test_model_compiled.py.

Why the agreement at 4 GHz is close: the model is a unilateral cascade of the two blocks, and S12
of the macro is -43 dB, so composing the blocks' Y-parameters gives back the macro's S21 at the
frequency of the fit almost exactly. The rows therefore check that the split, the load on d2 and
the pads are right, not that the model's form holds over the band. The model's capacitors and
inductors are fixed at their 4 GHz values, and at the band's edges it differs more (table below).
It was fitted from block simulations and compared with the whole macro, never fitted from the
macro's own S21 (design review, findings 13 and 10 of the second review).

## Results

From `signoff run signoff/dewal.toml` on commit df5ff36 (run B of the datasheet), all four corners
run at once on 8 cores with every other bench, extracted core and model. Run A (commit 33266fd) and
an earlier run on commit 3115990 printed the same figures to every digit; the bench times below are
run B's (the run on 3115990 took 41, 40, 29 and 49 s).

| corner | iip3_lo_dbm (model) | transistors, single tone, 1 to 3 ns | s21_err_hi_db | s21_err_lo_db | follower swing / headroom | bench wall time |
|---|---|---|---|---|---|---|
| tt | 0.50 dBm | 0.50 dBm | 0.014 | 0.007 | 79 / 249 mV | 64 s |
| ss_cold | -2.09 dBm | -2.06 dBm | 0.020 | 0.006 | 76 / 166 mV | 66 s |
| ss_hot | -1.22 dBm | -1.19 dBm | 0.023 | 0.005 | 73 / 110 mV | 56 s |
| ff_cold | 1.35 dBm | 1.33 dBm | 0.013 | 0.008 | 82 / 377 mV | 68 s |

Limits: iip3_low at least -5 dBm, worst 2.91 dB above it at ss_cold; model_s21_high and
model_s21_low at most 1 dB, worst 0.023 dB. The bench's budget is 90 s per corner; in the run on
3115990 the longest ngspice runs were the noise run (up to 8.6 s) and the three transistor tone levels (5.8 to 9.2 s
each).

S21 of the transistors against the model at the band's edges and at 4 GHz (same run):

| corner | high range, 3.1 / 4 / 5 GHz (dB) | low range, 3.1 / 4 / 5 GHz (dB) |
|---|---|---|
| tt | 16.32/18.01, 17.24/17.26, 14.66/16.28 | 6.93/7.32, 6.90/6.91, 6.18/6.38 |
| ss_cold | 15.80/17.40, 16.69/16.71, 13.65/15.82 | 6.60/7.04, 6.68/6.68, 5.93/6.21 |
| ss_hot | 14.97/16.33, 15.56/15.58, 12.55/14.62 | 6.17/6.65, 6.29/6.30, 5.52/5.83 |
| ff_cold | 17.08/19.02, 18.22/18.24, 16.00/17.21 | 7.36/7.69, 7.17/7.18, 6.40/6.52 |

The model overstates S21 at the band's edges by up to 2.17 dB (high range, 5 GHz, ss_cold) and
0.48 dB (low range, 3.1 GHz, ss_hot). It is a 4 GHz model; a system simulation over the band
should use the macro's S-parameters. The high range's g3 is 0, since only the low range has a
single-tone fit.

Two tones on the extracted transistors of run B (`make two-tone`, with the step not converged for IM3, Low-range linearity record) against the model at -25 dBm each:

| corner | model | transistors | model less transistors |
|---|---|---|---|
| ss_cold | -2.09 dBm | -2.31 dBm | +0.22 dB |
| ss_hot | -1.22 dBm | -1.32 dBm | +0.10 dB |

On these figures the model is 0.1 to 0.2 dB optimistic against two tones on transistors, and the
transistors meet the limit with 2.69 dB to spare at ss_cold. The Low-range linearity record has the
run.

## The fault on iip3_low

The planted fault lowg_inverter_bypassed (tests/faults/lowg_inverter_bypassed.patch) feeds the
switch driver from LOWG itself, past the first inverter, in ip/dewal_range.spice and in the layout
script alike, so the drawn core still matches its schematic. The switches are then closed in the
high range and open in the low range: the low range keeps the high range's gain. It was chosen by
pre-runs, as the design review's finding 13 of the second review asks:

- A missing R_sh branch or a missing Rf_lo moved the schematic's settled IIP3 at tt by 4.9 dB and
  1.9 dB (Low-range linearity record, section What sets it). Taken from the extracted core's
  figures, a missing Rf_lo would leave the row met at every corner (about -4.0 dBm at ss_cold),
  and a missing R_sh would fail it at ss_cold (about -7.0 dBm) but not at tt (about -4.4 dBm).
  These are sums, not runs: neither slip was run on the extracted core.
- The dropped inverter, run once at tt in a scratch copy with the patch applied
  (`signoff sim signoff/dewal.toml model --corner tt`), gave iip3_lo_dbm -9.94 dBm, with the
  "low" range's S21 at 17.24 dB. LVS of the faulted schematic against the faulted layout matched.

In `signoff run signoff/dewal.toml --only faults -j 4` on commit 33266fd, the fault gave
iip3_lo_dbm -9.94 (tt), -10.82 (ss_cold), -9.31 (ss_hot) and -10.72 dBm (ff_cold), and signoff's
fault check passed for both faults (742 s with the clean run). The first whole run with this fault,
on commit 3115990, did not catch it, because the bench then stopped at ss_cold and ss_hot where the
faulted follower's sink left saturation; doc/notes/model-follower-check.md has the cause and fix.
