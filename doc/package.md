# Dewal in a package

Dewal is meant for a QFN with an exposed paddle. VDD comes from a decoupled board supply by one bond
wire (1 nH and 0.2 ohm), and every core ground pin but VSS_RF goes to the paddle by downbonds worth
0.3 nH and 0.05 ohm, mutuals included. VSS_RF's own downbonds are the specification's Ls. The package
bench (benches/package.sp) puts the extracted macro in that package, with both RF ports at the board's
ground, and runs .sp in both ranges (0.1 to 20 GHz, and 3.1 to 5 GHz in 5 MHz steps) and .noise as the
noise bench does. Its rows are our own, in signoff/dewal.toml, at every corner.

## Pins and return plan

| pin | carries |
|---|---|
| VDD | supply, with 30 pF on chip to VSS_BUF and a damped 22.6 pF to VSS |
| VSS | the substrate ties, every NMOS body, the bias generator, the input stage's references, the range switch's logic and bias resistors, both pads' substrate capacitance |
| VSS_BUF | the sink M4 of the output follower, its vbn capacitor C_bn, the straight 30 pF, and the low range's shunt switch Msw2 |
| VSS_RF | M1's source through Ls, as before |

The decoupling block dewal_decap holds four 7.5 pF plates straight from VDD to VSS_BUF, and a damping
section of three 7.5 pF plates behind a 3.9 ohm rppd (two strips in parallel) from VDD to VSS. The
straight plates close the output follower's and the load coil's RF loop on VSS_BUF, away from the
substrate. The damping section damps the lead resonance of the supply (30 pF against 1.3 nH of leads,
near 0.8 GHz) and, because it returns to VSS, also the tie ground's own lead. Both sections are drawn
below the range switch and the buffer (layout/decap.py). Msw2's sources reach VSS_BUF by a Metal5 strap
under the ld wire into the straight plates' sheet.

Magic joins two grounds that both tap the substrate, so only VSS carries ties. M4's source strips, C_bn's
plate and Msw2's sources sit on vss_buf metal without a ptap.

The output is back-terminated: R_bt, 20.4 ohm of rppd, sits on the core between C_bo's top plate and
the rfout pin, inside the output pad. The follower alone shows 9 to 17 ohm.

## The split experiment

`make ground-split` (design/ground_split.py) moves ground terminals of the extracted core between
grounds and runs the .sp analysis in the package, with 20 MHz steps across the band. The table is its
run on the extracted core of commit 80e7fd9, before the return plan, at ss_hot and ff_cold. The bodies,
the wires' substrate capacitance and both pads always stay on the tie ground, which is what silicon
allows. Mu is the load-side figure that the rows use. The script has not run to its end on a later core:
on the core of run F it stops at the supply damping section's capacitors to VSS, for which it has no
ground group (`make ground-split` after `make signoff` on commit 61917d8).

| case | ss_hot S21 / S11 high (dB) | ss_hot Mu high | ff_cold S21 / S11 high (dB) | ff_cold Mu high |
|---|---|---|---|---|
| 1 sp bench, ideal grounds | 12.55 / -12.10 | 1.041 | 16.00 / -10.81 | 1.019 |
| 2 one ground, no decoupling | -0.26 / -3.72 | -0.378 | 3.10 / -4.54 | -0.375 |
| 3 one ground, 30 pF to it | 14.71 / -2.91 | 0.181 | 16.39 / +3.42 | -0.169 |
| 4 buffer split, 30 pF on its lead, tie ground ideal | 13.06 / -12.30 | 1.041 | 16.84 / -10.96 | 1.020 |
| 5 buffer split, tie ground on its 0.3 nH lead | -20.76 / +1.94 | -0.300 | -10.54 / +4.38 | -0.406 |
| 6 as 5, vbn and vsf references and range switch moved too | 5.50 / +0.04 | -0.010 | 9.81 / +3.02 | -0.453 |
| 7 as 6, tie-ground lead 0.15 nH | 11.44 / -6.17 | 0.712 | 15.82 / -3.88 | 0.486 |
| 8 as 6, tie-ground lead 0.1 nH | 12.29 / -8.94 | 1.020 | 16.49 / -6.47 | 0.922 |
| 9 as 6, tie-ground lead 0.05 nH | 12.68 / -12.13 | 1.041 | 16.55 / -8.87 | 1.019 |
| 10 as 6, output pad on the buffer's lead | 7.90 / -1.26 | 0.405 | 11.94 / +1.34 | -0.238 |

Case 4 repeats the earlier result that a buffer returned on its own lead, with the decoupling there,
holds every figure. Cases 5 to 9 show what that result left out. The tie ground carries the substrate,
whose junction and wire capacitance (about 3 pF in the band) resonates with a 0.3 nH lead inside the
band, and every NMOS body and both pads sit on that resonance. No single group taken off the tie ground
in scratch runs (M1's, M2's, M3's or M4's bodies, the wires, either pad) brought it back, and the tie
ground needs 0.05 nH, six such pins, before the rows hold with the decoupling on VSS_BUF alone.

## Attempts

Every figure below is from the package bench on the drawn and extracted core unless a scratch run is
named. Scratch runs used a harness on the extracted core of commit 80e7fd9 with ideal capacitors and
resistors added, and are not committed.

1. Buffer split, all decoupling on VSS_BUF (commit 4b030a6, the damping section on VSS_BUF). This is the
   architecture's plan. The fault damping_on_vss_buf restores it, and its pre-run (the patch on commit 6d6d7d4, `signoff sim ... package` at each corner) gave
   S21 -11.4 / -13.2 / -13.7 / -10.1 dB, S11 +3.3 / +3.0 / +2.1 / +4.0 dB and Mu -0.35 / -0.36 / -0.31 /
   -0.36 at tt / ss_cold / ss_hot / ff_cold. Every package row but pkg_mu_low fails.
2. The tie ground on parallel pins (cases 7 to 9). It holds at 0.05 nH only, with S11 -8.87 dB at ff_cold,
   and mutuals between neighbouring pins would raise that lead. Not taken.
3. A damped path from the tie ground to VDD, which the straight plates tie to VSS_BUF. In scratch runs
   10 to 50 pF behind 2 to 20 ohm, or a bridge of 10 to 30 pF between the two grounds, held S21 and S11
   but not Mu. The damping section moved to VSS at 5.9 ohm is the landed plan (commit 6d6d7d4): six of
   the seven package rows are met at every corner, and pkg_mu_high stays between 0.655 and 0.923, lowest
   near 4.9 GHz, where the output port's |S22| rises toward 1.
4. On pkg_mu_high alone (scratch runs, ff_cold and tt): the damping resistor at 3 or 10 ohm gave Mu 0.59
   to 0.86, 45 pF of damping 0.70, a 40 ohm gate stopper on M3 0.71, and the vbn and vsf references and
   the range switch on VSS_BUF 0.66. A resistor in series with C_bo at the output lifted Mu to 0.975 at
   ff_cold with 10 ohm and above 1 everywhere with 20 ohm, but then S21 in the package fell to 8.3 dB at
   ss_hot and the locked S21 margin by more than 2 dB. Not taken.

These attempts left pkg_mu_high open at commit 8d4997e. The back-terminated output below closes it.

## The back-terminated output

With no damping at the output, the loop through the tie ground's lead closed near 4.9 GHz, where S22 of
the high range reached +0.52 dB at ff_cold in the package. The landed core's follower had S22 of -3.2 to
-5.0 dB with the ideal supply. A series resistor damps that loop and matches the output, and the gain it
costs was recovered elsewhere. Every trial below was a scratch run of the sp, package, noise and
operating-point decks on the extracted core of commit 8d4997e with netlist edits, at ss_hot and ff_cold
unless named; those harness runs are not committed.

| trial | sp S21 / S22 at ss_hot (dB) | sp S22 at ff_cold (dB) | package S21 at ss_hot (dB) | package Mu high at ff_cold |
|---|---|---|---|---|
| landed core | 12.33 / -5.04 | -3.17 | 10.89 | 0.655 |
| rsil, 14.7 ohm at tt (about 10 to 21 ohm over the corners) | 10.04 / -12.01 | -6.94 | 8.18 | 0.943 |
| rsil, 20 ohm at tt (13.9 to 28.0 ohm) | 9.42 / -12.98 | -8.14 | 7.46 | 1.047 |
| rppd, 19.7 ohm at tt (18.2 to 21.4 ohm) | 10.03 / -12.01 | -9.83 | 8.16 | 1.055 |
| rppd, about 25 ohm at tt | 9.49 / -12.89 | -11.75 | 7.53 | 1.064 |

rsil's temperature coefficient puts its lowest value at ff_cold, where Mu needs the resistance, and its
highest at ss_hot, where the gain is scarce, so the termination is rppd. At equal Mu at ff_cold, rppd
leaves 0.7 dB more of the package's S21 at ss_hot.

The package cost 1.9 dB of S21 at ss_hot with the termination in place (10.03 against 8.16 dB). With
VSS on its lead alone it cost 5.4 dB, with VSS_BUF alone 0.4 dB, and with VDD's lead alone nothing. No
single path into the tie ground (M1's, M3's or M4's bodies, either pad, the wires) carried more than
about 0.4 dB of it, and a capacitive bridge from VSS to VSS_BUF recovered the gain but dropped Mu at ff_cold to
0.64 to 0.87. The damping resistor was the lever: 10, 5.9, 4, 3, 2 and 1 ohm gave the package's S21 at
ss_hot 6.69, 8.16, 9.02, 9.48, 9.98 and 10.50 dB, with Mu at ff_cold above 1.05 down to 3 ohm and
0.989 at 2 ohm.

For the rest of the gain, one change at a time (rppd termination, ss_hot, sp and package S21):

| change | sp S21 (dB) | package S21 (dB) | note |
|---|---|---|---|
| none | 10.03 | 8.16 | |
| M1's current up 20 % (replica 2.5 um) | 10.34 | 8.41 | S11 at ff_cold -9.40 dB; M1 under 0.1 V beyond Vdsat at ss_hot |
| Ls 0.25 nH | 10.37 | 8.55 | package S11 at ss_hot -8.50 dB |
| R_L 28.9 ohm | 10.37 | 8.51 | step at ff_cold 11.51 dB |
| Lload 4.5 nH | 10.24 | 8.25 | package S11 at ss_hot -8.24 dB |
| one M3 cell less | 9.98 | 7.89 | d2 loses 27 fF, but 1/gm rises with it |

M1's current runs into the stack: M2's gate-source voltage is 0.79 V at ss_hot, so raising vcas to
VDD gives M1 only 30 mV more. M1 therefore keeps its current, and the gain comes from the load, Ls and the
package's own loss. The first cut (commit 05cca1b) took a 17.8 ohm termination, the damping resistor at
3.5 ohm, R_L 28.9 ohm, Ls 0.25 nH, Rf 1.34 kohm (for S11 at ff_cold) and vcas 30 mV below VDD. At ss_hot and ff_cold it held
every row with the ideal supply and at 0.3 nH, but the step reached 12.78 dB at ff_cold on a 0.05 nH
lead; the range switch's shunt now returns on VSS_BUF for that (doc/notes/package-step-short-lead.md).
On the drawn core the termination went to 20.4 ohm (doc/notes/output-termination-drawn-mu.md).

## Results

Package bench on the extracted core of run E, `make signoff` on commit 7b02cd8, which ended in SIGNOFF
PASS for both configurations:

| figure | row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 high, lowest (dB) | at least 9 | 12.68 | 11.29 | 10.19 | 14.44 |
| S11 high, highest (dB) | at most -8 | -10.17 | -9.44 | -8.72 | -11.55 |
| S11 low, highest (dB) | at most -8 | -10.38 | -9.58 | -9.09 | -11.99 |
| NF high, highest (dB) | at most 4.5 | 2.75 | 2.43 | 3.65 | 2.10 |
| step at 4 GHz (dB) | 8 to 12 | 10.05 | 10.11 | 9.43 | 10.18 |
| Mu high, lowest | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |
| Mu low, lowest | above 1 | 1.078 | 1.105 | 1.106 | 1.057 |

With the ideal supply the same run gives S21 11.00 dB, the step 9.83 dB and S22 -12.15 and -12.01 dB at
ss_hot, and S22 -10.02 dB (high range) and -9.99 dB (low range) at ff_cold, the worst corner.

## Tolerance

`make package-sweep` ran the package bench on run E's extracted core at ff_cold and ss_hot, with the lead
of both ground pins from 0 to 0.5 nH, and with a mutual k from -0.5 to 0.5 between the VSS lead and the
Ls coil at 0.3 nH (positive when both currents flow toward the paddle). It took 348 s of wall time with
two ngspice runs at once.

| lead (nH) | 0 | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.50 |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold, step (dB) | 10.76 | 11.47 | 10.17 | 9.81 | 9.89 | 10.03 | 10.18 | 10.33 | 10.47 | 10.75 |
| ff_cold, Mu high | 1.056 | 1.056 | 1.056 | 1.056 | 1.056 | 1.056 | 1.057 | 0.928 | 0.798 | 0.591 |
| ss_hot, S21 high, lowest (dB) | 11.06 | 10.42 | 9.42 | 9.53 | 9.76 | 9.98 | 10.19 | 10.37 | 10.53 | 10.81 |
| ss_hot, S11 high, highest (dB) | -10.57 | -11.23 | -10.06 | -8.82 | -8.60 | -8.64 | -8.72 | -8.80 | -8.88 | -9.01 |

Every package row holds at every lead up to 0.3 nH at ff_cold and up to 0.5 nH at ss_hot, which are the
largest leads that the sweep reports. The tightest points are S21 9.42 dB at 0.1 nH and S11 -8.60 dB at
0.2 nH, both at ss_hot. Beyond 0.3 nH at ff_cold the high range's Mu falls near 4.9 GHz.

With the mutual at 0.3 nH, Mu at ff_cold is 0.966 at k = -0.5 and 0.984 at k = -0.4, and S11 of the
high range at ss_hot is -7.98 dB at k = 0.4 and -7.61 dB at k = 0.5; between k = -0.3 and 0.3 every row
holds at both corners. The VSS and Ls downbonds should therefore not run side by side over long lengths.

## Ringing in the package

Mu from .sp assumes that the packaged amplifier has no pole of its own in the right half plane.
`make package-kick` (design/package_kick.py, dewal/ringing.py) runs a 4 ns transient of the extracted
macro in the package bench's package from its operating point, with 2 mA for 20 ps kicked into RFOUT,
RFIN in 50 ohm, and RFOUT either in 50 ohm or in 0.2 nH and 0.5 ohm. On run E's core (8 runs, 68 s with
two at once):

| corner | range | load | ringing (GHz) | decay time (ns) | last over first peak | verdict |
|---|---|---|---|---|---|---|
| ff_cold | high | 50 ohm | none | 0.629 | 0.0033 | decays |
| ff_cold | high | 0.2 nH + 0.5 ohm | 5.08 | 0.221 | 0.018 | decays |
| ff_cold | low | 50 ohm | none | 0.654 | 0.0030 | decays |
| ff_cold | low | 0.2 nH + 0.5 ohm | none | 0.093 | 0.0006 | decays |
| ss_hot | high | 50 ohm | none | 0.815 | 0.0011 | decays |
| ss_hot | high | 0.2 nH + 0.5 ohm | 4.74 | 0.135 | 0.043 | decays |
| ss_hot | low | 50 ohm | none | 0.811 | 0.0038 | decays |
| ss_hot | low | 0.2 nH + 0.5 ohm | 5.54 | 0.072 | 0.032 | decays |

On the landed core of commit 8d4997e the same script found the high range at ff_cold with the reactive load
growing at 4.96 GHz (0.559 per ns); with the termination it decays with 0.22 ns.

## With the 2.4 GHz band

Run F (`make signoff` on commit 4fe032c) has the band block drawn. Its package figures with BAND low
and high are in the datasheet and doc/band.md. With BAND low, against run E at ss_hot, the package's S21
fell from 10.19 to 9.57 dB and its noise figure rose from 3.65 to 4.14 dB, while its high-range S11
improved from -8.72 to -10.64 dB with the larger C_in. At ff_cold the high range's Mu is 1.035 near
4.7 GHz (1.057 at 0.1 GHz in run E).

`make package-sweep` on run F's core took 369 s at ff_cold and 321 s at ss_hot with two ngspice runs
at once. At ff_cold every package row, the band's included, holds from 0 to 0.3 nH, and the high
range's Mu is 0.884 at 0.35 nH. At ss_hot the high range's S21 dips to 8.65 dB at 0.10 nH and 8.82 dB at
0.15 nH, under its 9 dB, and holds again from 0.2 nH (9.10 dB) up to 0.5 nH. That miss is open in
`signoff/pending`; doc/band.md has the attempts. With the mutual at 0.3 nH every row holds from
k = -0.1 to 0.4; at k = -0.2 and below the high range's Mu at ff_cold falls to 0.989 (0.939 at
k = -0.5), and at k = 0.5 the band's S11 at ss_hot is -7.70 dB.

`make package-kick` on run F's core, with BAND low (8 runs, 66 s with two at once): every case decays.
The slowest is again the high range at ff_cold into 0.2 nH and 0.5 ohm, ringing at 4.95 GHz with a
decay time of 0.31 ns (0.22 ns on run E's core) and a last-over-first peak ratio of 0.015. At ss_hot the
same load rings at 4.64 GHz and decays with 0.17 ns.
