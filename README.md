# Dewal

Dewal is a low-noise amplifier hard macro for the 3.1 to 5 GHz band of an ultra-wideband receiver,
built in IHP SG13G2 from sg13_lv MOS devices, rsil and rppd resistors and cap_cmim capacitors. It
runs from 1.08 to 1.32 V over -40 to 105 C and has two gain ranges selected by the LOWG pin. The BAND
pin selects a second band, 2.4 to 2.4835 GHz, in both ranges.

The core is an inductively degenerated cascode with a large feedback resistor Rf behind a
coupling capacitor Cf from the cascode drain to the input gate. The Miller equivalent of Rf lowers
the Q of the series-resonant input enough to cover the band, while omega_T*Ls still sets the real
part of the match. LOWG brings in a smaller feedback resistor Rf_lo and an AC-coupled shunt R_sh at
the drain, so the gain drops by about 10 dB and the match holds. A source follower drives the
50 ohm output through a 20 ohm back termination. BAND switches in an output resonator at the drain, a
smaller low-range feedback resistor and a capacitor across Lg, which together match the input and
set the step at 2.44 GHz ([doc/band.md](doc/band.md)). Lg, Ls and Lload are off-core coils with a Q of 10,
and both pads are 150 fF.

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

## Pins

| pin | function |
|---|---|
| RFIN | 50 ohm RF input pad |
| RFOUT | 50 ohm RF output pad from the follower, back-terminated on the core |
| VDD | supply, 1.08 to 1.32 V |
| VSS | ground of the substrate ties, NMOS bodies, bias, input-stage references, the range and band switches' logic and bias, and the pads |
| VSS_BUF | return of the follower's sink M4, of the low range's shunt switch Msw2, of the band's resonator switch and of the straight 30 pF decoupling, without substrate ties |
| VSS_RF | return of M1's source through Ls |
| LOWG | CMOS input, high selects the low range |
| BAND | CMOS input, high selects the 2.4 to 2.4835 GHz band, low the 3.1 to 5 GHz band |

## Results

The core is drawn (layout/dewal_core.py), and every transistor row below is judged on its extracted
netlist (Magic, capacitance only) inside the macro's coils and pads. The three model rows are judged on
the Verilog-A model, whose terms the model bench fits at the same corner from block simulations of
that extracted core. Every figure comes from one run, `make signoff` on commit 4fe032c (run F below),
at the four locked corners, and the mismatch rows from its ten fixed-seed samples at tt. Each figure is
the worst over the four corners unless a corner is named. The benches of the locked rows feed VDD from
an ideal source, tie every ground pin to their ground and hold BAND low; the package rows are the
package bench's.

| row | limit | result | worst corner | source |
|---|---|---|---|---|
| high-range S21, 3.1 to 5 GHz | at least 9 dB | 10.47 dB (12.74 dB at tt) | ss_hot | extracted, run F |
| S11, high range | at most -8 dB | -12.94 dB | ff_cold | extracted, run F |
| S11, low range | at most -8 dB | -11.73 dB | ss_cold | extracted, run F |
| high-range noise figure | at most 4.5 dB | 3.73 dB (2.88 dB at tt) | ss_hot | extracted, run F |
| low-range step at 4 GHz | 8 to 12 dB | 9.78 to 10.56 dB | ss_hot, ff_cold | extracted, run F |
| Mu, 0.1 to 20 GHz, both ranges | above 1 | 1.056 | ff_cold | extracted, run F |
| start-up to 3% of final drain current | at most 1 us | 0.81 us | ss_cold | extracted, run F |
| start-up under mismatch (10 samples, tt) | at most 1 us | 0.58 us | tt | extracted, run F |
| final input-stage current of the start-up run | at least 1 mA | 5.17 mA | ss_cold | extracted, run F |
| supply current | under 20 mA at tt | 17.42 mA | tt | extracted, run F |
| whole circuit, 4 GHz tone at -30 dBm, high range | at least 9 dB | 14.45 dB (16.15 dB at tt) | ss_hot | extracted, run F |
| the same under mismatch (10 samples, tt) | at least 9 dB | 15.82 dB | tt | extracted, run F |
| drawn core alone, high-range S21 (dewal_core.toml) | at least 9 dB | 10.47 dB | ss_hot | extracted, run F |
| low-range IIP3, two tones at 3.995 and 4.005 GHz | at least -5 dBm | -3.62 dBm (-2.39 dBm at tt) | ss_hot | model, run F |
| model against transistors, high-range S21 at 4 GHz | within 1 dB | 0.021 dB | ss_hot | model and extracted, run F |
| model against transistors, low-range S21 at 4 GHz | within 1 dB | 0.009 dB | ff_cold | model and extracted, run F |

Our own rows, every corner, extracted, run F (the S22 and band rows with the ideal supply of the sp
and noise benches, the package rows in the package bench; band figures are the worst over 2.4 to
2.4835 GHz with BAND high, the band's step is taken at 2.44 GHz):

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| s22_high, high-range S22, highest (dB) | at most -8 | -11.68 | -12.22 | -12.08 | -10.03 |
| s22_low, low-range S22, highest (dB) | at most -8 | -11.23 | -11.95 | -12.00 | -9.97 |
| pkg_s21_high, high-range S21, lowest (dB) | at least 9 | 12.18 | 10.60 | 9.57 | 14.09 |
| pkg_s11_high, high-range S11, highest (dB) | at most -8 | -12.70 | -11.45 | -10.64 | -14.46 |
| pkg_s11_low, low-range S11, highest (dB) | at most -8 | -13.84 | -12.46 | -11.76 | -14.90 |
| pkg_nf_high, high-range NF, highest (dB) | at most 4.5 | 3.17 | 2.82 | 4.14 | 2.46 |
| pkg_drop, step at 4 GHz (dB) | 8 to 12 | 9.88 | 9.97 | 9.30 | 9.93 |
| pkg_mu_high, high-range Mu, lowest | above 1 | 1.078 | 1.105 | 1.106 | 1.035 |
| pkg_mu_low, low-range Mu, lowest | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| band_s21_high, high-range S21 (dB) | at least 9 (stretch 12) | 13.60 | 12.78 | 12.09 | 14.55 |
| band_s11_high, high-range S11 (dB) | at most -8 (stretch -10) | -11.74 | -11.68 | -10.72 | -12.63 |
| band_s11_low, low-range S11 (dB) | at most -8 (stretch -10) | -22.71 | -24.45 | -25.41 | -18.21 |
| band_nf_high, high-range NF (dB) | at most 4.5 | 2.48 | 2.19 | 3.33 | 1.84 |
| band_drop, step at 2.44 GHz (dB) | 8 to 12 | 9.94 | 10.06 | 9.69 | 9.63 |
| band_mu_high and band_mu_low, Mu over 0.1 to 20 GHz | above 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| pkg_band_s21_high (dB) | at least 9 | 14.11 | 13.21 | 12.45 | 15.31 |
| pkg_band_s11_high (dB) | at most -8 | -10.07 | -9.89 | -9.03 | -11.26 |
| pkg_band_s11_low (dB) | at most -8 | -23.93 | -23.82 | -22.05 | -19.75 |
| pkg_band_nf_high (dB) | at most 4.5 | 2.52 | 2.23 | 3.39 | 1.86 |
| pkg_band_drop (dB) | 8 to 12 | 9.75 | 9.90 | 9.52 | 9.44 |
| pkg_band_mu_high and pkg_band_mu_low | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| band_supply_current, BAND high (mA) | under 20 at tt | 17.42 | | | |
| band_function, 2.44 GHz tone at -30 dBm, 0.5 us after BAND rises (dB) | at least 9 at tt | 13.73 | | | |

The package assumed is a QFN with an exposed paddle: VDD by one bond wire (1 nH and 0.2 ohm), VSS and
VSS_BUF each by downbonds worth 0.3 nH and 0.05 ohm, VSS_RF's downbonds in Ls, both RF ports at the
board's ground. The core decouples VDD with 30 pF straight to VSS_BUF and 22.6 pF behind 3.9 ohm to
VSS. The output's back termination (R_bt, 20.4 ohm of rppd) damps the loop through the tie ground's lead
that made the high range's Mu fall below 1 near 4.9 GHz before it was placed. On run F's core `make package-sweep`
holds every package row, the band's included, at every ground lead from 0 to 0.3 nH at ff_cold, but at
ss_hot the high range's S21 dips under 9 dB at 0.10 and 0.15 nH (8.65 dB at worst), which is open in
`signoff/pending`; `make package-kick` shows a kick at RFOUT decaying in both ranges at ff_cold and
ss_hot, also into a 0.2 nH load.
The return plan, the trials and these records are in [doc/package.md](doc/package.md).

Run F ended in SIGNOFF PASS for both signoff/dewal_core.toml and signoff/dewal.toml, with all five planted
faults caught, and every band row, the stretch rows of the band included, met at every corner. The band
block and what it cost the main band are in [doc/band.md](doc/band.md). The thinnest margins are the
package's high-range Mu at ff_cold (1.035, near 4.7 GHz), the package's noise figure at ss_hot (4.14 dB
against 4.5 dB), the package's S21 at ss_hot (9.57 dB against 9 dB) and the band's S11 in the package
at ss_hot (-9.03 dB). The stretch rows for noise figure (2.88 dB at tt against 3.5 dB) and S11 (at
most -11.73 dB) are met; the stretch S22 of -10 dB is met in the high range (-10.03 dB) and missed in
the low range at ff_cold (-9.97 dB). The model rows are close by construction at 4 GHz, and the model
overstates S21 at the band's edges; [doc/model.md](doc/model.md) says why and has the bench and the iip3
fault. The model bench holds BAND low, and the model covers the main band only.
On the extracted transistors of run F's core, outside `signoff`, the settled single tone at tt gives an
IIP3 of 1.93 dBm, and the single-tone sweep did not settle within its run at the other three corners.
The two-tone runs there (`make two-tone`, ss_cold and ss_hot, -25 dBm a tone) leave the time step to
the simulator's error control at reltol 1e-4, which does not converge IM3 at this level, so they do
not show the model's iip3_low row to be pessimistic at ss_cold. At tt, ss_hot and ff_cold the model
bench's own transistor levels make that row pessimistic: its lowest level reads a lower gain than the
next, and the fit through them gives too large a cubic term.
These runs are in [doc/low-range-linearity.md](doc/low-range-linearity.md).

The datasheet, with the figures per corner and the plots, is [doc/datasheet.md](doc/datasheet.md).

`signoff/pending` holds two open items. The bench run times: on the extracted core at tt the function
bench takes about 113 s a corner against its 60 s budget, and the noise, sp, startup and model benches
and the package bench at its worst corner are over theirs too; the budgets are met on the schematic,
and the whole CI run stays within its 30 minutes on 8 cores. And the package sweep at ss_hot, where the
high range's S21 is 8.65 dB with 0.10 nH ground leads (four attempts in doc/band.md).

## Layout

![Dewal core layout](doc/layout.png)

The core measures 303.5 by 401.9 um (0.122 mm2). The input stage sits in the middle with its ten M1
cells in two mirrored rows around their gate bus and M2's three cells beside them, C_in and C_f above.
C_in ends at the resistor spine and reaches left over the core's margin, so that its size moves neither
M2 nor d2's wiring. The range switch is below the input stage and the buffer to the right, placed so
that its d2 pin faces the input stage's and d2 crosses the gap straight. The bias generator stands over
C_f and the buffer, beside C_in, and its vss spur runs 4 um above C_in's top edge, so that no vss line
passes under or along lg_in's plate. The supply trunks run down the core's left edge. The back
termination R_bt stands upright between C_bo and the rfout port, with each head strapped to Metal5
along its length. The supply decoupling fills the bottom: its damping section (three plates and the
3.9 ohm resistor, drawn as two 75 um strips, on the vss trunk) under the range switch, and its four
straight plates on VSS_BUF under the buffer, either side of the ld wire. The buffer's vss_buf rail
carries M4's sources and C_bn and no substrate tie. Msw2's sources return on a Metal4 and Metal5 strap
along the range switch's bottom edge, over its vss rail, and a 4.8 um Metal5 strap carries vss_buf on
from the switch's right edge, under the ld wire and over the vss drop, into the straight plates' sheet.
Msw2's guard ring stays on vss, like every substrate tie. The coils and pads are outside the core. The
bias block's PMOS mirror units and the beta multiplier's pair are interdigitated with dummies at both
ends. The vb1 replica (M1r with its cascode M2r) is drawn in the input stage, right of M1's upper row,
with its gate running the same way as M1's fingers, so that it sees M1's gradients and temperature.

The band block is drawn in the range switch's frame. XRp and XMp sit under C_s1 beside R_f_lo, so that
fa and fb reach them within a few um. C_res sits on C_s3 with its top plate on d2's bridge, and XMres
beside it is drawn without the kit's Metal2 over its stripes, so that xr stays light. XMres returns on
a Metal5 strap along the switch's top, which comes down between C_s3 and the ld wire and turns under the
ld wire into the straight plates' sheet. R_res runs along the switch's top line. The BAND buffer stands
beside the LOWG buffer, in its well and on its rails, and the band pin leaves at the core's left edge
between lowg and the vdd spur.

The input coil boost stands in a column between C_in and the trunks, XCl1 over XCl2, with their Metal5
plates 0.6 um off C_in's. XCl1's top plate reaches C_in's lg_in pad on TopMetal1 across 2 um, and the
lg_in port runs over it to the edge. XCl2's bottom plate reaches C_s2's top plate (g1) on TopMetal1
across 8 um, and the g1 port leaves from XCl2's lower corner. XMl lies in the 7.9 um gap between the
plates, under the s1 port, with its za strap rising into XCl1's bottom plate and its zb strap dropping
onto XCl2's top plate. Like the range switches it has a Metal3 strap over each half of its fingers, but
Metal2 lies on each stripe under its own strap only, so that za and zb, which sit across Lg in the main
band, couple less. R_za and R_zb stand in one column left of the plates, and bon reaches XMl's gate from a
riser left of the range switch. XMl's guard ring also carries vss from the trunk to the input stage's
strap, whose own spur would pass under XCl2's bottom plate.

`signoff run signoff/dewal_core.toml` on commit 814c746 gives zero DRC errors in the kit's deck and an LVS
match, and the extracted wiring adds 1993 fF over the whole core with the second cut of the band block
(1912 fF with the first cut, 1834 fF in run E and 1769 fF in run C). Our own measurement of two rules on
the built GDS (`make rules`, layout/rules.py) reads:

| rule | limit | measured |
|---|---|---|
| N+ active outside a well to a substrate tie, largest (LU.b) | at most 20 um | 15.2 um |
| space beside Metal1 wider than 0.3 um | at least 0.22 um | 0.30 um |
| space beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um | at least 0.24 um | 0.24 um (Metal3) |
| space beside Metal2 to Metal5 with width and run above 10 um | at least 0.6 um | 0.6 um (Metal5) |
| space beside TopMetal2 wider than 5 um over a run above 50 um | at least 5 um | no such neighbour |

The re-centring for the extracted netlist, with the node sensitivities and every attempt, is in
[doc/recentring.md](doc/recentring.md). The crossings of the specification's ranges, run once more with
`make crossings` on the circuit of run F (commit 4fe032c, BAND low), are in
[doc/crossings.md](doc/crossings.md); no row missed there.

## Behavioural model

model/dewal_lna.va is a Verilog-A model of the macro at 4 GHz for system simulation, with its
terms fitted per corner from transistor simulations of the extracted core (dewal/model_fit.py).
It is unilateral, so S12 and S22 are not modelled. The pads are not in it. It has no BAND input:
the model bench holds BAND low, and the model is of the 3.1 to 5 GHz band only.

| terminal | function |
|---|---|
| rfin | RF input, RFIN without its pad |
| rfout | RF output, RFOUT without its pad |
| lowg | range select, low range above vth (0.6 V) |
| gnd | reference for every branch |

The input stage has one set of terms for each range (suffix _hi and _lo), and LOWG blends them with
the weight 0.5*(1 + tanh((V(lowg) - vth)/vsmooth)). The buffer is common to both ranges. Each
susceptance is a capacitor where it is positive and an inductor where it is negative, and the other
element is then 0.

| terms | element | fitted from |
|---|---|---|
| gin, cin, lin | input admittance at rfin | y11 - y12*y21/y22 of the input stage, d2 loaded by the buffer |
| g1, g3 | transconductance i = g1*v - g3*v^3 into d2 | \|y21\| of the input stage; g1\|a3/a1\|/\|h_in\|^2 from the low range's single-tone fit |
| gout, cout, lout | admittance at d2 | y22 of the input stage |
| in2 | noise current at rfin (A^2/Hz) | (e_n^2 - 4kT0Rs)/Rs^2 from the input stage's input-referred noise |
| gbuf | transconductance from d2 into rfout | \|y21\| of the buffer |
| gob, cob, lob | admittance at rfout | y22 of the buffer |

The high range's g3 stays 0, because only the low range has a single-tone fit. The buffer's input
admittance with the pad and 50 ohm at RFOUT, y11 - y12*y21/(y22 + y_load), loads d2 in the input
stage's simulation. ngspice loads the compiled model with an `osdi build/dewal_lna.osdi` line in
.spiceinit, and an instance reads `N1 rfin rfout lowg 0 dewal_lna_model` with a
`.model dewal_lna_model dewal_lna ...` card (dewal.model_fit.write_model_card).

## Running it

Two commands set up and run everything on a fresh machine of this project's kind (ngspice 45,
OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` installed):

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the gm/ID tables (`make gmid`), runs the pytest cases (`make pytest`), draws the
core into build/gds/dewal_core.gds (`make layout`, which makes each kit PCell once with KLayout) and
prints its rule figures (`make rules`), and then runs `signoff run` whole on both configurations,
signoff/dewal_core.toml (the drawn core: DRC, LVS, extraction and its own S21 row) and
signoff/dewal.toml (every row on the extracted core). `.ci/run` does the same on CI and also installs
`make` and `rsync` through apt where they are missing, prints `signoff/pending` and prints each
bench's run time.

`signoff` is the project's sign-off tool and is needed to run the benches against the locked
limits. Its last line decides: only SIGNOFF PASS is signed off. `signoff/pending` lists every row or
part of the specification that is open, with its reason, and `.ci/run` prints it.

While designing, one bench runs at one corner with
`signoff sim signoff/dewal.toml BENCH --corner tt` (BENCH is sp, noise, startup, function, band_function,
package or model).
`make model` (also part of `make all`) compiles the Verilog-A model into build/dewal_lna.osdi.
The following need a whole sign-off run first, since they read its extracted core
(build/signoff/dewal/netlists/dewal_core.spice) or its run folders, and none of them runs in CI:

- `make tone` runs the low range's settled 4 GHz single-tone sweep at tt on the extracted core, and
  `make tone-corners` at every corner (`make tone-corners-schematic` on the schematic); two ngspice
  runs at once, one corner after the other, about 13 minutes a corner on a quiet machine. The four
  corners can also run as four commands at once (`python3 design/tone_sweep.py --corner CORNER
  --core build/signoff/dewal/netlists/dewal_core.spice`), which took 17 to 23 minutes on 8 cores.
- `make two-tone` runs two tones at -25 dBm each on the extracted transistors at ss_hot and ss_cold
  and compares the IIP3 with the model bench's at the same corner; about 14 minutes. Its step is left
  to the simulator's error control at reltol 1e-4 (at most 5 ps), so its IM3 is not converged at
  -25 dBm a tone.
- `make ground-split` runs the extracted core in the package with its ground terminals split between
  the substrate-tie ground and a buffer ground, ten fixed cases at ss_hot and ff_cold, and writes
  build/ground_split/ground_split.csv in about 2 minutes with two ngspice runs at once. It was written
  for the core of commit 80e7fd9, before the return plan (doc/package.md). On the core of run F it
  stops with "no ground group for X46 xdecap_mid vss cap_cmim": the supply damping section added
  since returns its three capacitors to VSS, and the script gives them no group. It was not extended.
- `make package-sweep` runs the package bench at ff_cold and then at ss_hot (`PACKAGE_CORNER` names
  others) with the ground lead from 0 to 0.5 nH in 0.05 nH steps, and at 0.3 nH with a mutual of -0.5
  to 0.5 between the VSS lead and the Ls coil. It writes one CSV per corner in build/package_sweep,
  prints the largest lead up to which every package row holds at each corner and draws both corners
  in doc/datasheet-package.png; about 9 minutes with two ngspice runs at once on a shared machine.
- `make package-kick` runs a 4 ns transient of the extracted macro in the same package at ff_cold and
  ss_hot, in both ranges, with RFIN in 50 ohm and RFOUT loaded by 50 ohm or by 0.2 nH and 0.5 ohm. A
  2 mA, 20 ps current kick into RFOUT starts the ringing, whose frequency, decay time (or growth
  rate) and last peak over first peak are printed and written to build/package_kick. A case fails
  when it grows or keeps more than half of its first peak. A response that rings for less than two
  periods has no frequency and is judged by its departure from the operating point. About 80 s with
  two ngspice runs at once.
- `make datasheet-plots` draws the datasheet's plots from the run folder, the sweeps and the
  two-tone runs, and prints the table of every row at every corner with its margin. For a trial
  of `signoff sim`, `DATASHEET_OPTIONS` can name its corners (`--corner tt,ss_hot`) and skip the
  plots of benches that did not run (`--leave-out noise`).
- `make crossings` reruns the sp, noise and startup benches on the extracted core at the crossings
  of the specification's ranges and rewrites doc/crossings.md.
- `make layout-plot` redraws doc/layout.png from the built GDS.

## Files

| path | contents |
|---|---|
| ip/ | one subcircuit a block: dewal_input, dewal_load, dewal_buffer, dewal_bias, dewal_range, dewal_band, dewal_decap; dewal_core wires them, dewal adds the coils and pads, ind_q10 is the coil model |
| benches/ | ngspice decks: sp, noise, startup, function, band_function, package; the model bench model.py |
| model/ | the Verilog-A model dewal_lna.va |
| dewal/ | RF measurement code: Touchstone reading, K, Mu and Mu', band worst cases, noise figure, complex single-tone fit, the ringing after a kick, the model's fit, the split of the extracted core, the shared simulation helpers |
| layout/ | the core's layout script (dewal_core.py) with one module a block, the kit PCell and wiring helpers, the rule measurement and the plot |
| design/ | gm/ID tables, the single-tone sweep, the two-tone run, the crossings run and its corners, the package sweep and the kicked transient in the package, bench run times, the datasheet plots |
| signoff/ | dewal.toml and dewal_core.toml, the locked limits and the pending list |
| tests/ | pytest cases; inputs we wrote are in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet and its plots, the model record, the design review record, the re-centring and crossings records, the linearity record, the layout plot and one note per design failure |

The RF measurement code uses numpy and scikit-rf; the tests use pytest, the sweep's plot uses
matplotlib, and the layout uses gdstk (the plot also uses KLayout's Python module).
