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
| VSS | the substrate ties, every NMOS body, the bias generator, the input stage's references, the range switch, both pads' substrate capacitance |
| VSS_BUF | the sink M4 of the output follower, its vbn capacitor C_bn, the straight 30 pF |
| VSS_RF | M1's source through Ls, as before |

The decoupling block dewal_decap holds four 7.5 pF plates straight from VDD to VSS_BUF, and a damping
section of three 7.5 pF plates behind a 5.9 ohm rppd from VDD to VSS. The straight plates close the
output follower's and the load coil's RF loop on VSS_BUF, away from the substrate. The damping section
damps the lead resonance of the supply (30 pF against 1.3 nH of leads, near 0.8 GHz, Q near 25) and,
because it returns to VSS, also the tie ground's own lead. Both sections are drawn below the range
switch and the buffer (layout/decap.py). The core grew from 0.066 to 0.107 mm2.

Magic joins two grounds that both tap the substrate, so only VSS carries ties. M4's source strips and
C_bn's plate sit on a vss_buf rail without a ptap, and the ptap row of the buffer stays on the vss rail
below it.

## The split experiment

`make ground-split` (design/ground_split.py) moves ground terminals of the extracted core between
grounds and runs the .sp analysis in the package, with 20 MHz steps across the band. The table is its
run on the extracted core of commit 80e7fd9, before the return plan, at ss_hot and ff_cold. The bodies,
the wires' substrate capacitance and both pads always stay on the tie ground, which is what silicon
allows. Mu is the load-side figure that the rows use.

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

pkg_mu_high stays in signoff/pending with its best figures. Mu under 1 here means that some passive
source or load, not the 50 ohm of the bench, can make the amplifier oscillate near 5 GHz in this
package. Every other figure of the package bench holds with 50 ohm at both ports.

## Results

Package bench on the extracted core of commit 6d6d7d4 (`signoff sim signoff/dewal.toml package`):

| figure | row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| S21 high, lowest (dB) | at least 9 | 13.29 | 11.97 | 10.89 | 14.91 |
| S11 high, highest (dB) | at most -8 | -11.34 | -10.19 | -9.25 | -13.02 |
| S11 low, highest (dB) | at most -8 | -12.00 | -11.27 | -10.55 | -13.40 |
| NF high, highest (dB) | at most 4.5 | 2.84 | 2.52 | 3.76 | 2.18 |
| step at 4 GHz (dB) | 8 to 12 | 10.39 | 9.93 | 9.17 | 11.30 |
| Mu high, lowest | above 1 | 0.768 | 0.880 | 0.923 | 0.655 |
| Mu low, lowest | above 1 | 1.028 | 1.041 | 1.042 | 1.020 |

With the ideal supply of the sp bench the return plan changes nothing that the locked rows see: the sp,
noise, startup, function and model rows are judged on the same extracted core (see the README).

## Tolerance

`make package-sweep` ran the package bench on run C's extracted core with the lead of both ground pins
from 0 to 0.6 nH, and with a mutual k from 0 to 0.5 between the VSS lead and Ls. At ss_hot every package
row holds up to 0.25 nH, and Mu falls to 0.923 at 0.3 nH. At ff_cold Mu holds up to 0.15 nH (1.013) and
falls to 0.655 at 0.3 nH, and the step touches 12.21 dB at 0.05 nH, so the script's largest lead below
which every point holds is 0 nH there. The datasheet has the table and the plot. The mutual, with both
currents toward the paddle, raised Mu a little at both corners; the opposite sign was not run.
