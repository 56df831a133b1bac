Design review record
====================

The plan was reviewed before any design work, and a second reading of the plan and the
specification added two cases on linearity. Each finding below is one failing case, what it
would break, what was changed and which bench, test or run now covers it. Every part that carries
a fix is built, except the 2.4 GHz band of findings 16 and 21.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A low range made by a smaller Rf alone puts a Miller resistance of about 80 ohm on the
       gate, which bypasses Cgs and leaves Lg uncancelled. S11 rises to about -3 dB at 5 GHz.
     - Fails s11_low
     - Rf_lo is moderate (590 ohm) and an AC-coupled shunt R_sh (74 ohm, with a switch of 28 ohm
       at ss_hot) at d2 takes the rest of the step. The gate's Miller resistance stays near its
       high-range value.
     - sp rows s11_low and low_range_drop at every corner
   * - 2
     - Headroom sized at ss_cold. The constant-gm bias raises the current when hot, so the load
       drop grows and M2 can fall into triode at ss_hot.
     - Fails s21_high, nf_high and function at ss_hot
     - R_L is 36.9 ohm with 6.9 mA at tt, a 0.30 V drop with Lload's own resistance. The bias
       tracks gm with its rppd, and vcas sits one small I*R drop below VDD so M1 and M2 share the
       headroom at 1.08 V.
     - sp, noise and function rows at ss_hot and ss_cold
   * - 3
     - The gate time constant left out Cf's Miller term (1 + gm*R_DC)*Cf. Settling took 1.5 us
       or more.
     - Fails startup and startup_mismatch
     - R_G is 5 kohm. With Cf at 1.79 pF and gm*R_DC near 3.3, the gate sees about 11 pF, so its
       time constant is near 55 ns once the bias is up.
     - startup rows at every corner and over 10 mismatch samples
   * - 4
     - LOWG toggled inside the settling window moved g1 through the switch charge and read as a
       4 us settling time.
     - Fails startup
     - The high range holds through the settling run. The final value is the mean of 4.5 to
       5 us, and the low range has its own later window.
     - startup bench
   * - 5
     - A model input of R parallel to C fits a negative C near resonance, which is an unstable
       pole from 50 ohm.
     - Model cannot run, fails iip3_low
     - The model's input is a conductance with a capacitor or an inductor chosen by the sign of
       the fitted susceptance.
     - ``tests/test_model_fit.py`` (an inductive input); the model bench at every corner
       (``doc/model.md``)
   * - 6
     - CI time. A function run forced to a fine step over 1.6 us and a model bench with a settle
       per level would take about 42 minutes.
     - Fails the CI time budget
     - The function bench gates its 4 GHz tone on for 200 periods per window, so the solver
       takes fine steps only there. Bench run times are printed by ``.ci/run``.
     - ``design/bench_times.py`` in CI
   * - 7
     - The buffer was sized for two -5 dBm tones, which needs more sink current than the
       constant-gm bias gives at ss_cold.
     - Risk to supply_current and iip3_low
     - IIP3 is extrapolated from small tones. The buffer's sink is sized for the swing at the top
       of the fit range.
     - supply_current; the model bench prints the follower's swing at the fit's top level
       against the sink's headroom at every corner (73 to 82 mV against 110 to 377 mV on the
       extracted core)
   * - 8
     - The default rfmode=0 device has no gate resistance and no non-quasi-static terms, so NF
       and S11 read optimistic.
     - Optimistic NF and S11
     - Every RF-path device uses rfmode=1. Its gate resistance is about 40 ohm per instance, so
       M1, M2 and M3 are split into ten-finger cells.
     - sp and noise rows; ``doc/notes/input-gate-resistance.md``
   * - 9
     - A 50 ohm load resistor in the noise bench adds 0.07 to 0.25 dB of its own noise.
     - Pessimistic NF
     - The noise bench's load is noiseless and its source resistor is held at 290 K at every
       corner.
     - noise bench; pytest case with a 6 dB pad at 290 K and at 105 C
   * - 10
     - A plain series R gives the coils Q = 12.5 at 5 GHz, where the noise figure binds.
     - Optimistic NF
     - ``ind_q10`` splits the loss into a series and a shunt resistor, which keeps Q between 9.7
       and 10 from 3.1 to 5 GHz.
     - noise rows
   * - 11
     - A start-up sample stuck at zero current passes a 3% test against its own final value.
     - Dead start passes the startup row
     - The startup bench prints the run length as settle_us when the final current is under
       1 mA, beside the startup_current row.
     - startup and startup_current rows
   * - 12
     - The switches' on-resistance doubles at ss_hot, and the off switches load d2 and g1 in the
       high range.
     - Step and high-range gain move over corners
     - Msw2 is kept small (32 um, eight fingers) because its off capacitance sits on d2. Its
       on-resistance is part of R_sh, and the step is checked at every corner.
     - low_range_drop and s21_high at every corner
   * - 13
     - Fitting the model's gain from the same S21 it is compared with makes the agreement rows
       trivial.
     - Agreement rows prove nothing
     - The model is fitted from Y-parameters and noise and compared in the 50 ohm system with
       the pads.
     - model_s21_high and model_s21_low at every corner, by the model bench (``doc/model.md``)
   * - 14
     - A real cubic fitted to the magnitude of the fundamental misses a cubic term in
       quadrature. At an IIP3 of -10 dBm the magnitude moves by 0.04 dB at -20 dBm, and the fit
       reports about +3 dBm.
     - Model passes iip3_low while the transistors miss it
     - ``dewal.tone`` fits the complex describing function, amplitude and phase, and takes g3
       from the magnitude of the complex cubic coefficient.
     - ``tests/test_tone_fit.py`` (quadrature and in-phase cubic with known IIP3); the model
       bench takes g3 this way at every corner
   * - 15
     - The low range's IIP3 rests on M1, which had no linearity budget and was first to be
       checked after layout.
     - A miss at ss_cold would mean redrawing the core
     - The low-range single-tone sweep runs on transistors at every corner before layout
       (``make tone-corners``), and its result is recorded.
     - ``doc/low-range-linearity.md``

Review before drawing the core
------------------------------

A second review took the plan for the layout and the model, with the netlists, benches and records.
Its findings keep their own numbers here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The extracted core simulates every RF finger as its own device. Split that way with no
       other change, S21 at 5 GHz fell and the step and NF at ss_hot moved toward their limits.
     - Fails s21_high and low_range_drop at ss_hot
     - Re-centred before drawing on a split copy with estimated wire loads: three M2 cells, M1 at
       67 uA a finger, M4 of 140 fingers. The node sensitivities and every attempt are in
       ``doc/recentring.md``.
     - every row of ``signoff/dewal.toml`` on the extracted core
   * - 9
     - LVS merges parallel devices, so a different split of the RF cells matches the schematic
       while the gate resistance changes.
     - Nothing checks the cell split
     - ``layout/dewal_core.py`` holds the RF cell plan, and a test holds it to the schematic.
     - ``tests/test_rf_plan.py``; the layout fault on lvs
   * - 10
     - A model fitted from the macro's own Y-parameters at 4 GHz passes the agreement rows by
       construction.
     - Agreement rows prove nothing
     - The model's terms come from block simulations and are compared with the whole extracted
       macro.
     - model_s21_high and model_s21_low at every corner, by the model bench; the split in
       ``tests/test_core_split.py`` (``doc/model.md``)
   * - 11
     - The model bench cannot fit its time budget with settled tone levels on the extracted core.
     - CI time
     - Early windows of the low range only in CI; the settled sweep and two tones are make
       targets with records.
     - bench run times printed by ``.ci/run`` (model budget 90 s); ``make tone-corners`` and
       ``make two-tone`` on the extracted core, recorded in ``doc/low-range-linearity.md``
   * - 12
     - The buffer sink kept 0.05 V beyond Vdsat at ss_hot, so the top of the g3 fit would measure
       M4 leaving saturation.
     - iip3_low reads the sink
     - M4 is 140 fingers at half the unit's density, fed from a two-finger replica. It keeps
       0.110 V at ss_hot and 0.165 V at ss_cold (schematic operating point).
     - ``doc/recentring.md``; supply_current and every buffer row; the model bench's follower
       line at every corner (110 mV at ss_hot on the extracted core)
   * - 13
     - A missing R_sh branch or Rf_lo moves iip3_low too little to be caught.
     - Planted fault not caught
     - The iip3 fault is chosen by a recorded pre-run: a dropped LOWG inverter, which leaves the
       low range at the high range's gain.
     - fault lowg_inverter_bypassed in ``signoff/dewal.toml``, with its pre-run and results in
       ``doc/model.md``

Review before the package
-------------------------

Before the package work the extracted core was run with supply and ground leads, and the plan for
the package was read against the specification, the netlists and the benches. Findings 16 and 21
concern the 2.4 GHz band, which was built after the back-terminated output, and their covering runs
are run F (``make signoff`` on commit 4fe032c). The findings keep that review's numbers, so 14 and 15
here are not the linearity cases above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The core had no supply decoupling. With VDD through 1 nH and 0.3 ohm, S21 at ss_hot fell
       from 12.51 to 9.81 dB.
     - Fails s21_high in any package
     - dewal_decap: 30 pF straight from VDD to VSS_BUF and a damping section of 22.6 pF behind
       5.9 ohm, drawn in the core.
     - package bench rows at every corner; ``make ground-split`` cases 2 and 3
   * - 15
     - One ground carried the follower's return, the input stage's references and the pads, so
       a ground lead fed the output back to the input. With 0.3 nH Mu went below 1.
     - The amplifier can oscillate in a package
     - M4 and C_bn return on a pin of their own, VSS_BUF, with the straight decoupling. The tie
       ground keeps everything that taps the substrate. Its own lead still resonates with the
       substrate in the band, and the damping section on VSS holds every package row but
       pkg_mu_high (``doc/package.md``).
     - package bench; ``make ground-split``; pkg_mu_high in ``signoff/pending``
   * - 16
     - In the 2.4 GHz band the core had gain but no match: S11 of -5.6 to -6.9 dB and a step of
       7.2 to 7.7 dB. An output resonator alone left S11 at -6.7 dB at ss_hot.
     - Fails band S11 and step
     - dewal_band, drawn: a 0.1 pF resonator switched onto d2, 250 ohm switched across Rf_lo for the
       step and the low range's match, and 0.5 pF switched across Lg for the high range's match.
       C_in is 4.94 pF in both bands. The trials are in ``doc/band.md``.
     - band and pkg_band rows at every corner, band_function at tt (run F): band S11 -10.72 dB with
       the ideal supply and -9.03 dB in the package at ss_hot, the step 9.44 to 10.06 dB
   * - 17
     - Decoupling to each of two grounds joins them through two capacitors and resonates near
       2.4 GHz with a high Q; bodies and pads cannot leave the tie ground.
     - Fails package S11, S21 and Mu
     - The split was repeated with bodies, wires and pads on the tie ground (cases 5 to 10 of
       ``make ground-split``). The path from VSS_BUF to VSS crosses 30 and 22.6 pF in series and
       5.9 ohm, a Q near 1 at its 1.8 GHz resonance. The package bench sweeps 5 MHz steps across
       the band and 50 MHz from 0.1 to 20 GHz.
     - package bench rows at every corner
   * - 18
     - 0.3 nH per pin ignored the wires' mutual, and nothing coupled the Ls lead to its neighbour.
     - Package rows optimistic
     - The package is named, each pin's 0.3 nH is its effective lead, and ``make package-sweep``
       sweeps the ground lead and a mutual of 0 to 0.5 between the VSS lead and Ls.
     - ``make package-sweep``, recorded in the datasheet
   * - 19
     - The package was measured with S-parameters only.
     - NF unmeasured in a package
     - The package bench runs .noise in both ranges with the source at 290 K.
     - pkg_nf_high at every corner
   * - 20
     - A fault that leaves the decoupling out can pass every package row.
     - Fault not caught
     - The fault draws the damping plates on VSS_BUF, chosen by a pre-run that failed
       pkg_s11_high at every corner (+2.1 to +4.0 dB).
     - fault damping_on_vss_buf in ``signoff/dewal.toml``
   * - 21
     - The band switch's off capacitance at d2 was priced too low; 50 fF there costs 1.44 dB of S21
       and 0.82 dB of step at ss_hot.
     - s21_high and low_range_drop margins at ss_hot
     - The resonator is 0.1 pF, so its switch adds 10 fF at d2. Every other switch of the band sits
       behind a capacitor or a resistor. Ls at 0.2 nH and R_L at 24 ohm recover the main band's S21
       that the switches' off capacitance takes.
     - s21_high 10.47 dB, low_range_drop 9.78 dB and pkg_s21_high 9.57 dB at ss_hot with BAND low
       (run F)

The lesser findings of that review on the band were taken as follows. The BAND pin reaches the model
bench, the core split and the ground split, each holding it low. The band's figures come from 5 MHz
sweeps over the band, not from the 50 MHz grid. The larger C_in left Mu at 0.1 GHz where it was (1.056
at ff_cold in run F). The coil boost's switch sits behind two 1 pF plates at lg_in and g1, and its off
capacitance was counted: off, it costs the package's main-band S21 0.37 dB at ss_hot on the drawn
core, and the noise figure about 0.24 dB at ss_hot in a trial on run E's core (doc/band.md).

Review before the back-terminated output
----------------------------------------

In the package the high range's Mu was 0.655 to 0.923, lowest near 4.9 GHz, and S22 was -3 to -5 dB
with the ideal supply. The plan for a back-terminated output was read against the specification, the
netlists, the package bench and its records. Findings 22 to 24 keep that review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A series resistor at the output costs 2 to 2.7 dB of S21 at ss_hot, and M1's current alone,
       limited by the M1 and M2 stack, recovers about 0.3 dB of it. The package's S21 would end
       near 8.2 dB, under the 9.8 dB that leaves room for the band's 25 fF at d2.
     - Fails pkg_s21_high and the band's margins at ss_hot
     - The termination is rppd (20.4 ohm), not rsil, whose 14 to 28 ohm over the corners puts the
       most resistance where the gain is scarcest. The gain comes from the load and the input, not
       from M1's current: R_L 28.9 ohm, Ls 0.25 nH, Rf 1.34 kohm, and vcas 30 mV below VDD, which
       gives M1 0.11 V beyond Vdsat at ss_hot (it had 0.08 V). The package's own loss falls with the
       damping resistor at 3.9 ohm. At ss_hot, run E gives S21 11.00 dB, the step 9.83 dB and the
       package's S21 10.19 dB. The trials are in ``doc/package.md``.
     - s21_high, low_range_drop and pkg_s21_high at ss_hot; s22_high and s22_low at every corner
       (run E)
   * - 23
     - A smaller follower matched by its own 1/gm puts iip3_low near -5.5 dBm at ss_cold (7 mA)
       or -9.7 dBm (4.4 mA).
     - Fails iip3_low at ss_cold
     - The follower keeps its size and bias, 10.0 mA at tt, and the match comes from the series
       resistor. The follower's source swing at the fit's top level is 86 mV against 113 mV of
       sink headroom at ss_hot.
     - iip3_low at every corner (-2.61 dBm at ss_cold, model, run E); ``make two-tone`` on run E's
       core (-2.68 dBm at ss_cold, transistors)
   * - 24
     - The step reached 12.21 dB at ff_cold with 0.05 nH on both ground pins, so a better package
       failed pkg_drop. With the termination it reached 12.78 dB: the tie ground's lead lifts the
       high range near 4 GHz while the low range's shunt returned through the same lead.
     - Fails pkg_drop with a short lead
     - Msw2 returns R_sh on VSS_BUF, C_s3 is 1.0 pF, R_sh 58 ohm and Rf_lo 712 ohm, so the low range
       rises with the high range and more of the step is taken by the shunt, which tracks R_L
       (``doc/notes/package-step-short-lead.md``).
     - ``make package-sweep`` at ff_cold and ss_hot on run E's core: every package row holds from
       0 to 0.3 nH at ff_cold (step 9.81 to 11.47 dB) and from 0 to 0.5 nH at ss_hot

Lesser findings, each taken into the work:

- The termination makes the follower's load more capacitive. On the extracted core the follower's
  input branch at d2 has a negative real part at three corners, and had before the termination; the
  stopper is left at 20 ohm because 35 ohm costs 0.37 dB at ss_hot, and the whole amplifier's
  stability is shown instead (``doc/notes/buffer-stopper-extracted.md``).
- Mu from .sp cannot show a pole of the packaged amplifier's own in the right half plane.
  ``make package-kick`` kicks RFOUT inside the package in both ranges at ff_cold and ss_hot, with
  50 ohm and with a 0.2 nH load; on run E's core every case decays (``doc/package.md``).
- S22 over the 2.4 GHz band has no row and is reported once the band exists.
- The resistor of the priced table sat outside the output pad. It is drawn on the core, between C_bo
  and the rfout pin, and sized there (``doc/notes/output-termination-drawn-mu.md``).
- The planted fault for this work shorts the termination in the schematic and the layout script. Its
  pre-run on commit 7b02cd8 missed s22_high at every corner (-3.13 to -5.01 dB) and pkg_mu_high at
  every corner (0.567 to 0.854); it is listed on s22_high.

Review of the linearity records
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - ``make two-tone``'s step, left to error control at reltol 1e-4, leaves IM3 unconverged at
       -25 dBm a tone.
     - Wrongly calls the model pessimistic at ss_cold
     - Figures marked not converged; pessimism claimed at tt, ss_hot and ff_cold only.
     - ``doc/low-range-linearity.md``

Bench run times
---------------

The architecture allows, per corner at tt, 20 s for sp, 10 s for noise, 30 s for startup and
60 s for function. ``.ci/run`` prints the measured wall time of every bench run from signoff's
run folders, so a bench that outgrows its budget shows in every CI log. The extracted core has
about 250 RF devices and 1.2 pF of wiring spread over many nodes, so each time step costs more.
The times below are wall clock of single-threaded ngspice runs, read by ``design/bench_times.py``
from ``signoff run signoff/dewal.toml`` on commit df5ff36 on this machine (8 cores, every corner and
sample at once). The schematic column is from an earlier run, before the core was drawn. The model
bench runs on the extracted core only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Schematic, tt (s)
     - Extracted, tt (s)
     - Extracted, worst (s)
     - Budget (s)
   * - sp
     - 4, and 4 for the circuit fault
     - 1.2
     - 8.1
     - 9.9
     - 20
   * - noise
     - 4
     - 0.9
     - 9.1
     - 11.4
     - 10
   * - startup
     - 14 (4 corners, 10 samples)
     - 2.5
     - 18.9
     - 28.6
     - 30
   * - function
     - 14 (4 corners, 10 samples)
     - 28.5
     - 96.8
     - 99.8
     - 60
   * - model
     - 4, and 4 for the iip3 fault
     - none
     - 63.6
     - 67.8
     - 90
   * - package
     - 4, and 4 for the package fault
     - none
     - 23.9
     - 23.9
     - none set

The function bench first took 5 minutes a run on the extracted core with its 200-period tone
windows, and 117 s with 60-period windows. Its windows are now 40 periods, with the DFT over the
last 20, which gave the same gain to 0.001 dB at tt and took 79 s in an earlier run; in the run of
the table it took 96.8 s at tt. The budget is set on the schematic, where the function bench takes
28.5 s, and is measured again on the extracted core: there the function bench is over its 60 s by
about 60 %, and the slowest noise run (11.4 s) is over its 10 s. These two overruns are not fixed and stand in ``signoff/pending``.
The model bench took at most 67.8 s against its 90 s, so the iip3 fault, which reruns it at every
corner, costs about a minute of wall time. In the run of the table the spec check took 289 s of wall
time and the faults 121 s, well inside the 30 minutes that CI aims at. Adding the run times above
gives about 38 minutes of CPU time for that configuration, so a 2-core machine would need about
20 minutes for it; that figure is counted, not measured.

The package bench was added later. Its row is from ``make signoff`` on commit da84562 (run C), in
which the other benches took 98.4 s for function at tt (106.8 s at worst), 8.2 s for noise (9.1 s),
7.9 s for sp (9.3 s), 23.3 s for startup (33.1 s at worst, over its 30 s) and 65.7 s for the model;
the spec check took 294 s of wall time and the faults, now three, 254 s. The architecture sets no
budget for the package bench.

The back-terminated output's run E (``make signoff`` on commit 7b02cd8) took 97.0 s for function at tt
(108.7 s at worst), 11.0 s for noise, 12.3 s for sp, 23.6 s for startup (25.1 s at worst), 76.6 s for
the model and 14.7 s for the package bench (21.1 s at worst), which the architecture now budgets at
30 s a corner. The spec check took 295 s of wall time and the faults, now four, 276 s. Function and
noise stay over their budgets and stand in ``signoff/pending``; startup is back within its 30 s.

The 2.4 GHz band's run F (``make signoff`` on commit 4fe032c) adds a band pass to the sp, noise and
package benches (a wide sweep for Mu and 18 points over the band in each range, and a band .noise),
two more edges to the startup bench, whose run grows from 7 to 9 us, and the band_function bench,
which runs at tt only because its one row is held there. Read by ``design/bench_times.py`` from that
run, at tt (worst in parentheses): function 112.6 s (121.2 s), band_function 50.1 s, model 90.7 s
(94.6 s), noise 16.4 s, package 29.5 s (36.9 s), sp 26.7 s and startup 33.4 s (46.2 s). Against the
architecture's budgets, function, noise, sp, startup, the model and the package bench at its worst
corner are now over, and stand in ``signoff/pending``. The spec check took 357 s of wall time and
the faults 382 s; ``make signoff`` took 12 min 52 s of wall time and 61.7 CPU minutes, as ``time``
reported it.

Run times vary from run to run. In an earlier ``.ci/run`` in a fresh clone, before the model bench, the same benches took 101 s
for function at tt (127 s at worst), 11.5 s for noise, 10.4 s for sp and 24.6 s for startup (35.7 s at
worst), and ``make test`` took 454 s in all, PCells, pytest and both configurations included.
