# The 2.4 GHz band

BAND high selects 2.4 to 2.4835 GHz. The band block dewal_band brings in three switched elements and
the buffer that drives their gates, and the input's coupling capacitor C_in is larger in both bands.
With BAND low every switch is off, and the main band keeps its rows with the switches' off
capacitance counted.

| element | where | what it does in the band |
|---|---|---|
| output resonator: C_res 0.1 pF and XMres (w=15u) to VSS_BUF | d2 | moves the load's peak toward 2.44 GHz, which lifts S21 and the step and, through the Miller term of Rf, the input match |
| low-range feedback: XRp (250 ohm) and XMp (w=4u) | across Rf_lo, from fa to fb | with LOWG high too, the low range's feedback falls from 712 to about 300 ohm, which brings the step at 2.44 GHz into its window and matches the low range |
| input coil boost: XCl1, XCl2 (1 pF each) and XMl (w=72u) | across Lg, from lg_in to g1 | 0.5 pF across the 2.46 nH coil raises its reactance at 2.44 GHz by about 40% and cancels most of the input's capacitive part |
| C_in, 4.94 pF (was 1.94 pF) | RFIN to lg_in | fixed; 13 ohm at 2.44 GHz instead of 34 ohm, which the band's match needs, and the main band's S11 at ss_hot improves with it |
| R_L, 24 ohm (was 28.9 ohm) | dewal_load | buys back main-band S21 at ss_hot that the off capacitances take |

Every switch is an NMOS whose terminals sit at VSS, held there by 20 kohm of rppd where no other path
holds them, and whose gate the BAND buffer (two inverters, as the LOWG buffer) drives to VDD. The
resonator's switch returns to VSS_BUF, as the range shunt does, so its current closes through the
straight decoupling and the load coil. Each switch's on-resistance at ss_hot is at most a tenth of its
element's reactance at 2.44 GHz (63 ohm against 0.1 pF, 13 ohm against 0.5 pF); XMp is in series
with a resistor and is counted in it. Off, the resonator adds 10 fF at d2, within the 25 fF budget.

## Trials

The elements were chosen on run E's extracted core (commit 7b02cd8) with netlist edits: ideal or kit
elements added inside the extracted core, and the band selected by a source on the switch gates. The
scratch harness that did this is not in the project. It runs the sp bench's analyses with 5 MHz
steps over the band, the package bench's leads, and a band .noise. Main band is the high range's S21
over 3.1 to 5 GHz with BAND low. Band figures are the worst over 2.4 to 2.4835 GHz, high range unless
named, at ss_hot.

| # | added to run E's core | main S21 (dB) | band S21 / S11 hi / S11 lo (dB) | band step (dB) |
|---|---|---|---|---|
| 1 | nothing | 11.00 | 10.63 / -4.68 / -7.25 | 6.18 |
| 2 | 0.3 pF resonator, ideal switch, 24 fF off | 10.30 | 12.08 / -6.25 / -7.02 | 7.58 |
| 3 | as 2, 2 pF beside C_in | 10.29 | 12.58 / -8.42 / -9.19 | 7.66 |
| 4 | as 2, 4 pF beside C_in | 10.27 | 12.73 / -9.44 / -10.17 | 7.69 |
| 5 | as 3, 0.3 pF switched from g1 to ground | 10.19 | 12.17 / -7.44 / -8.38 | 7.57 |
| 6 | as 3, C_s3 0.5 pF larger | 10.25 | 12.58 / -8.42 / -8.93 | 8.23 |
| 7 | as 3 with 3 pF, 1 pF and 5 ohm switched from d2 to Msw2's drain | 10.28 | 12.69 / -9.03 / -7.29 | 10.35 |
| 8 | as 3 with 3 pF, 700 ohm switched across Rf_lo | 10.28 | 12.73 / -8.95 / -14.59 | 9.46 |
| 9 | as 8, 5.5 kohm switched across Msw1 (high-range feedback in the band) | 10.28 | 12.24 / -10.19 / -14.60 | 8.98 |
| 10 | first cut: 9 with kit switches, 0.2 pF resonator | 10.23 | 11.82 / -9.67 / -16.74 | 9.18 |
| 11 | second cut: 8 with kit switches, 0.15 pF resonator, 0.5 pF across Lg, R_L 24 ohm | 10.46 | 12.21 / -11.87 / -21.43 | 9.85 |

Trial 5 shows that capacitance at the gate lowers the real part faster than it cancels the
reactance. Trials 6 and 7 lift the step, but 6 also lifts the main band's step at ff_cold to 11.30 dB
(with less room at short package leads) and 7 spoils the low range's match. A resistor across Rf_lo
(trial 8) acts only when LOWG is high too, lifts the step and matches the low range in one step.

The first cut (trial 10) met every band row with the ideal supply, but in the package its band S11 at
ss_hot was -8.17 dB: the input stayed capacitive (about 39 - 33j ohm). More Lg (2.8 nH) gave -9.49 dB
there but took the main band's S11 at ff_cold to -9.7 dB, past the locked stretch row. A capacitor
switched across Lg does the same for the band alone.

| in the package at ss_hot | main S21 (dB) | band S11 hi (dB) | band NF (dB) |
|---|---|---|---|
| first cut (trial 10) | 9.42 | -8.17 | |
| 5.5 kohm across Msw1 at 3.5 kohm | 9.54 | -8.37 | |
| Lg 2.8 nH | 9.32 | -9.49 | |
| 0.4 pF across Lg, ideal switch | 9.49 | -10.91 | |
| 0.5 pF across Lg with XMl, no feedback across Msw1 | 9.24 | -9.79 | 3.30 |
| the same, R_L 24 ohm (trial 11) | 9.59 | -9.96 | 3.25 |

XMl costs the main band about 0.27 dB of the package's S21 and 0.24 dB of noise figure at ss_hot, off.
Its 20 kohm hold resistors add 0.03 dB of that, and the kit's RF gate network of the switch the rest
beyond its junction and overlap capacitance. R_L at 24 ohm buys back 0.35 dB of the package's S21 at
ss_hot and lifts the step at ff_cold from 10.45 to 10.74 dB with the ideal supply, and to 11.4 dB in
the package with 0.05 nH leads.

The resonator then set the last trade between the two thinnest package rows at ss_hot:

| resonator | package main S21 (dB) | package band S11 hi (dB) | band S21, ideal supply (dB) |
|---|---|---|---|
| none | 10.07 | -8.50 | 11.33 |
| 0.1 pF, XMres w=15u | 9.72 | -9.52 | 11.97 |
| 0.15 pF, XMres w=22u | 9.59 | -9.96 | 12.21 |
| 0.2 pF, XMres w=28u | 9.47 | -10.27 | 12.38 |

C_in cannot shrink back: with the second cut and C_in at 1.94 pF the package's band S11 at ss_hot is
-6.48 dB, at 3.44 pF -8.71 dB. The larger C_in and the coil boost's plates slow the gate's bias: on
run E's core with the second cut the start-up bench settles in 0.79 us at ss_cold (0.56 us in run E),
against the 1 us limit.

## On the drawn core

The second cut was drawn (layout/band.py): the resonator sits on C_s3 with its top plate on d2's
bridge, XRp and XMp under C_s1 beside Rf_lo, and the coil boost in a column left of C_in, between the
lg_in pad and C_s2's g1 plate. The core grew to 303.5 by 401.9 um (0.122 mm2). Its extracted netlist
(commit 085a200, with the 0.15 pF resonator and Ls at 0.25 nH) lost more in the package than the
trials on run E's core had shown, because the extraction makes each of XMl's eight fingers an
instance with its own gate network. Taking one element out of that extracted netlist at a time, in
the package at ss_hot:

| extracted core of commit 085a200 | package main S21 (dB) | package band S11 hi (dB) |
|---|---|---|
| as drawn | 9.17 | -9.72 |
| XMl's fingers taken out | 9.54 | -6.68 |
| the whole coil boost taken out | 9.72 | -6.70 |
| XMres's fingers taken out | 9.57 | -8.40 |
| R_L 20 ohm (l=0.6u) | 9.24 | -9.74 |
| Ls 0.2 nH | 9.41 | -9.46 |
| Ls 0.15 nH | 9.64 | -9.15 |
| resonator 0.1 pF (XMres w=15u) and Ls 0.2 nH | 9.50 | -9.03 |

The last line was taken. At ff_cold it leaves the package's high-range Mu at 1.038 (1.028 with R_L at
20 ohm, which was therefore not taken), and with the ideal supply S21 10.41 dB and the step 9.76 dB at
ss_hot. Ls at 0.15 nH would give 0.14 dB more of the package's S21 but leave its main-band S11 at
-10.0 dB at ss_hot.

## Run F

`make signoff` on commit 4fe032c (run F) ended in SIGNOFF PASS for both configurations. Every locked
row is met with BAND low, and every band row, the band's stretch rows included, at every corner on
the extracted core. Figures are the worst over 2.4 to 2.4835 GHz.

| figure, BAND high | row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| high-range S21, lowest (dB) | at least 9 (stretch 12) | 13.60 | 12.78 | 12.09 | 14.55 |
| high-range S11, highest (dB) | at most -8 (stretch -10) | -11.74 | -11.68 | -10.72 | -12.63 |
| low-range S11, highest (dB) | at most -8 (stretch -10) | -22.71 | -24.45 | -25.41 | -18.21 |
| high-range NF, highest (dB) | at most 4.5 | 2.48 | 2.19 | 3.33 | 1.84 |
| step at 2.44 GHz (dB) | 8 to 12 | 9.94 | 10.06 | 9.69 | 9.63 |
| Mu over 0.1 to 20 GHz, both ranges | above 1 | 1.077 | 1.104 | 1.105 | 1.056 |
| high-range S22, highest (dB) | none | -11.22 | -12.86 | -13.03 | -9.69 |
| in the package: high-range S21 (dB) | at least 9 | 14.11 | 13.21 | 12.45 | 15.31 |
| in the package: high-range S11 (dB) | at most -8 | -10.07 | -9.89 | -9.03 | -11.26 |
| in the package: low-range S11 (dB) | at most -8 | -23.93 | -23.82 | -22.05 | -19.75 |
| in the package: high-range NF (dB) | at most 4.5 | 2.52 | 2.23 | 3.39 | 1.86 |
| in the package: step at 2.44 GHz (dB) | 8 to 12 | 9.75 | 9.90 | 9.52 | 9.44 |
| in the package: Mu, both ranges | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| supply current, BAND high (mA) | under 20 at tt | 17.42 | | | |
| 2.44 GHz tone at -30 dBm, 0.5 us after BAND rises (dB) | at least 9 at tt | 13.73 | | | |

With BAND low, against run E at ss_hot: S21 10.47 dB (11.00), the step 9.78 dB (9.83), NF 3.73 dB
(3.31), the package's S21 9.57 dB (10.19) and NF 4.14 dB (3.65), start-up 0.81 us at ss_cold (0.56).
The main band's S11 improved, to -13.85 dB at ss_hot (-10.82) and -10.64 dB in the package (-8.72).
The package's high-range Mu at ff_cold is 1.035 near 4.7 GHz (1.057 at 0.1 GHz in run E), and the
low-range IIP3 of the model 1.38 dB above its limit at ss_hot (2.39 dB at ss_cold in run E).

The model bench holds BAND low and the model has no band mode; that comes with the model of both
bands. The switches' on-resistance is estimated above from the kit's model at ss_hot; the extraction
is capacitance only, so the strapping's own few ohms in series with XMres and XMl are not simulated.

## The package sweep at ss_hot

`make package-sweep` on run F's core holds every package row at every ground lead from 0 to 0.3 nH at
ff_cold, but at ss_hot the high range's S21 falls to 8.65 dB at 0.10 nH and 8.82 dB at 0.15 nH, under
pkg_s21_high's 9 dB (the row itself, at 0.3 nH, is 9.57 dB). Run E's core had the same dip, 9.42 dB at
0.1 nH; the band took about 0.6 dB off the package's S21 at ss_hot and so took the dip under the limit.
Moving one lead at a time shows that the tie ground's lead does it: VSS at 0.1 nH with VSS_BUF at 0 gives
7.36 dB, VSS_BUF at 0.1 nH with VSS at 0 gives 10.58 dB, and VSS at 0.1 nH with VSS_BUF at 0.3 nH
10.02 dB.

Four attempts were made on run F's extracted core with netlist edits, in the package at ss_hot (lead
0.1 nH) and ff_cold (lead 0.3 nH):

| attempt | S21 at 0.1 nH, ss_hot (dB) | S21 at 0.3 nH, ss_hot (dB) | Mu high at 0.3 nH, ff_cold | what else it costs |
|---|---|---|---|---|
| run F as built | 8.65 | 9.57 | 1.035 | |
| 1. Lload 4.7 nH, 4.4 nH | 8.82, 8.99 | 9.74, 9.89 | 1.040, 1.046 | band S11 in the package at ss_hot -8.55, -8.11 dB |
| 2. damping resistor shorter, l=1.4u and 1u (3.9 ohm at l=2u) | 9.01, 9.32 | 10.15, 10.56 | 0.972, 0.925 | pkg_mu_high fails |
| 3. M1's current up 11 % and 20 % (replica w=2.7u, 2.5u) | 8.94, 9.10 | 9.90, 10.09 | 0.987, 0.955 | pkg_mu_high fails, supply current |
| 4. Ls 0.15 nH with XMl at half width (36 um) | 9.02 | 9.97 | 1.057 | XMl at 26 ohm, twice its budget; band S11 in the package -8.85 dB |

Every knob that lifts the gain at ss_hot lowers the package's Mu at ff_cold or the band's match, and
the one that holds both (attempt 4) leaves 0.02 dB at 0.1 nH and breaks the switch's budget. The sweep's
dip is left open in `signoff/pending` with its best figure, 8.65 dB at 0.10 nH.

## Planted fault

band_polarity_swapped (tests/faults/band_polarity_swapped.patch) feeds BAND straight to the buffer's
driver, past its first inverter, in the schematic and in the layout script, so every band switch is on
with BAND low. Before it was listed, its pre-run (`signoff sim signoff/dewal.toml sp package` on a
patched copy of commit 4fe032c, drawn and extracted with the patch) missed s21_high at every corner
(-4.34 to -4.00 dB), and also s11_high, s11_low, every package row of the main band but Mu, and in the
band (with the switches then off) band_s11_high and band_drop. It is listed on s21_high.
