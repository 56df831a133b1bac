# Re-centring for the extracted core

The extracted core simulates every RF finger as its own device, so before drawing we ran the sp and
noise benches on a scratch copy of the schematic in which each rfmode cell of ng fingers became ng
one-finger instances. That copy is not in the project. The schematic's own wire loads and MIM bottom
plates were taken out of the drawn blocks at the same time, since the extraction brings them back, and
the copy carried estimated loads in their place.

All figures on this page are from the schematic with the fingers split (scratch copy), run through
`signoff sim signoff/dewal.toml sp noise`, not from an extracted layout.

## Estimated loads

From a floorplan with the bias generator above the input stage, the range switch below it and the buffer
to its right, we put these capacitors to vss on the split copy:

| node | load (fF) | what it stands for |
|---|---|---|
| d2 | 60 | M2 drain straps, the run to C_bg, R_L, C_f and the range switch |
| g1 | 30 | M1 gate bus and the R_f, R_G and C_s2 ends |
| d1 | 40 | Metal2 source and drain strips of M1 and M2, which couple strip to strip |
| s1 | 20 | the wide source strap to the Ls landing |
| g3 | 20 | C_bg bottom plate and the gate bus of M3 |
| rfout | 20 | C_bo to the output landing |

## Sensitivity at ss_hot

Each node got 50 fF more on the loaded split copy of the re-centred design (below). S21 is the lowest
over the band, which sits at 5 GHz, and NF the highest, also at 5 GHz.

| node | S21, high range (dB) | NF, high range (dB) | step at 4 GHz (dB) |
|---|---|---|---|
| none (loaded copy) | 10.33 | 4.12 | 9.02 |
| d2 +50 fF | 8.89 | 4.25 | 8.20 |
| g1 +50 fF | 10.14 | 4.24 | 9.03 |
| s1 +50 fF | 10.30 | 4.12 | 9.02 |
| d1 +50 fF | 10.22 | 4.17 | 8.97 |
| g3s +50 fF | 8.65 | 4.25 | 8.15 |

d2 and the follower's gate cost about 1.5 dB of S21 for each 50 fF, since C_bg is a short at RF and
puts g3 on d2. The other nodes matter little for S21, and g1 costs noise. So d2 and g3 are drawn first
and shortest.

## Attempts

On the split copy with the earlier sizes (M1 at 50 uA a finger, four M2 cells of ten fingers, three M3
cells, M4 of 70 fingers) and every load above, ss_hot gave S21 9.24 dB and NF 4.35 dB, too close to both
limits. A first sweep, run with only the d2, d1 and g3 loads (9.39 dB and 4.28 dB on that copy), changed
one thing at a time:

| change | S21 (dB) | NF (dB) | step (dB) | note |
|---|---|---|---|---|
| Lload 4.5, 4.0 or 3.6 nH in place of 5 nH | 9.58 to 9.72 | 4.30 to 4.37 | 8.1 to 8.5 | S11 rises and the step falls |
| R_L 45 ohm | 9.00 | 4.34 | 8.12 | the load's peak moves down |
| M4 of 100 fingers, so more buffer current | 9.05 | 4.28 | 8.48 | |
| two M3 cells | 9.61 | 4.26 | 9.11 | see below |

The second sweep carried every load:

| change | S21 (dB) | NF (dB) | step (dB) |
|---|---|---|---|
| two M3 cells, three M2 cells | 10.11 | 4.39 | 9.67 |
| the same with twelve M1 cells | 9.79 | 4.63 | 9.46 |
| two M3 cells, twelve M1 cells | 9.22 | 4.51 | 8.90 |
| two M3 cells, three M2 cells, M1 at 61 uA a finger | 10.71 | 4.20 | 9.59 |
| three M2 cells, M1 at 61 uA a finger, M4 of 140 fingers | 10.05 | 4.21 | 9.06 |
| three M3 cells of eight fingers, otherwise as the row above | 10.40 | 4.18 | 9.40 |
| three M2 cells, M1 at 67 uA a finger, M4 of 140 fingers (chosen) | 10.33 | 4.12 | 9.02 |

More M1 cells move the input match and cost noise. Two M3 cells gave good S21, but the follower then
needs more Vgs, and its source, which is M4's drain, fell to 0.249 V at ss_hot against a Vdsat of
0.251 V. Even M4 of 210 fingers left only 0.077 V there, and three cells of eight fingers would leave
less than the 0.1 V that the sink needs. So M3 keeps three cells of ten fingers, and the gain comes from
M1's current and one M2 cell less.

## Chosen sizes

- M2 is three cells of ten fingers (120 um at 58 uA/um, gm/ID 7). Each M2 drain strip loads d2.
- The vb1 replica is three quarters of an M1 finger at 50 uA, so M1 runs at 67 uA a finger, 6.9 mA at tt
  and gm/ID 11. The supply current at tt rises from 15.6 to 17.4 mA, under the 20 mA row.
- M4 is 140 fingers of the vbn unit at half its density, fed from a two-finger replica, so it keeps its
  10 mA at tt with a lower Vdsat. From the operating point of the schematic (no split), M4 keeps
  0.110 V beyond Vdsat at ss_hot and 0.165 V at ss_cold, which closes the sink headroom item.
- M1 keeps 0.113 V beyond Vdsat at ss_cold and 0.071 V at ss_hot.

The loaded split copy with these sizes gave, at the four corners:

| corner | S21 high, lowest (dB) | S11 high / low (dB) | step (dB) | Mu lowest | NF high (dB) |
|---|---|---|---|---|---|
| tt | 12.89 | -17.6 / -13.6 | 10.38 | 1.029 | 3.09 |
| ss_cold | 11.43 | -16.0 / -13.3 | 9.89 | 1.042 | 2.80 |
| ss_hot | 10.33 | -14.2 / -14.0 | 9.02 | 1.042 | 4.12 |
| ff_cold | 14.60 | -13.7 / -12.9 | 11.29 | 1.020 | 2.39 |

The start-up bench on the same copy settled in 0.55 us at worst (ss_cold) and drew 17.4 mA at tt.

## After drawing

On the extracted core every row was met at the four corners. The stretch S11 of -10 dB was
missed in the high range at ff_cold only, -9.70 dB near 4.5 GHz, where the higher gain lowers the
Miller resistance at the gate. We tried Lg on scratch copies with the extracted core, through
`signoff sim signoff/dewal.toml sp noise --samples 0`:

| Lg (nH) | S11 high at ff_cold (dB) | S11 high at tt (dB) | NF high at ss_hot (dB) |
|---|---|---|---|
| 2.30 | -9.42 | | |
| 2.46 (as built) | -9.70 | -12.04 | 3.40 |
| 2.60 | -9.93 | | |
| 2.80 | -8.94 | -11.34 | 3.62 |
| 3.00 | -8.43 | -10.71 | 3.78 |

No value of Lg reaches -10 dB at ff_cold, and a larger Lg costs noise everywhere, so Lg stays at
2.46 nH. The mismatch at ff_cold comes from the gate's Miller resistance, Rf/(1 - Av), which falls
where the gain is highest, so a larger Rf was tried next, on scratch copies with the core redrawn:

| R_f (kohm) | S11 high, worst (dB) | S11 low, worst (dB) | NF high at ss_hot (dB) | S21 high at ss_hot (dB) | step (dB) |
|---|---|---|---|---|---|
| 1.03 (first drawn) | -9.70 (ff_cold) | -12.91 | 3.40 | 12.58 | 9.18 to 10.84 |
| 1.18 (l = 4.3 um) | -10.81 (ff_cold) | -12.41 | 3.34 | 12.55 | 9.27 to 11.06 |
| 1.34 (l = 4.9 um) | -11.23 (ss_hot) | -12.03 | 3.29 | 12.52 | 9.33 to 11.21 |

R_f is now 1.18 kohm. It meets the stretch S11 in both ranges at every corner and lowers the noise
figure, at the cost of 0.22 dB of room under the step's upper limit at ff_cold. The larger 1.34 kohm
would take more of that room for little more.
