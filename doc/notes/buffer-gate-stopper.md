# Negative input resistance of the follower

The follower M3 drives a load at s3 that is capacitive over much of the range from 0.1 to 20 GHz. The
load is C_bo into the 50 ohm port and the pad, together with the drain of M4, the junctions of M3 and the
bottom plate of C_bo. A source follower with a capacitive source load shows a negative real part at its
gate, roughly (omega_T / omega) times the imaginary part of the source load.

## What we saw

- With rfmode=1 and no stopper, Re(Zin) at d2 stayed positive at every corner (lowest 7.4 ohm, at
  ss_cold near 7 GHz).
- That margin comes from the gate resistance in the kit's RF model. The model reports about 40 ohm for
  one 80-finger device and 20 ohm for two 40-finger cells in parallel, which does not scale with finger
  count as a distributed poly gate would. Splitting M3 into two cells, as the 40-finger limit of the
  rfnmos cell requires, lowered the smallest Re(Zin) at tt from 20.1 ohm to 8.4 ohm.
- With the gate resistance taken out (rfmode=0), Re(Zin) at d2 went negative at every corner, in the
  band: -5.6 ohm at tt (4.6 GHz), -6.2 ohm at ss_cold, -6.1 ohm at ss_hot and -5.0 ohm at ff_cold.

## Fix

We do not rely on the model's gate resistance. A 20 ohm rsil gate stopper sits between C_bg and the
gates of both M3 cells. At ff_cold it drops to about 14 ohm because of the temperature coefficient of
rsil, which is still enough.

| corner | lowest Re(Zin) at d2, rfmode=1 | same, rfmode=0 |
|---|---|---|
| tt | 21.1 ohm | 7.5 ohm |
| ss_cold | 18.3 ohm | 5.1 ohm |
| ss_hot | 24.6 ohm | 11.5 ohm |
| ff_cold | 18.6 ohm | 4.5 ohm |

The stopper costs about 0.1 dB of gain at 3.1 GHz and 0.25 dB at 5 GHz at tt. At 4 GHz it adds about
19% of the buffer's own output noise power. R_bg adds under 1%. All figures are from the schematic in
the scratch testbench described in buffer-vbn-coupling.md, from AC sweeps of 0.1 to 20 GHz and a
.noise run at tt.
