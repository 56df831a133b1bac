# Gate stopper margin on the extracted core

The 20 ohm rsil stopper in front of M3 was sized on the schematic to keep the real part of the
follower's input impedance positive without the kit model's gate resistance (buffer-gate-stopper.md).
With the back termination the follower's load is more capacitive, so the check was run again.

## What we saw

A scratch testbench cut the extracted core's d2 net in two, with C_bg and every wire from d2 to a buffer
net on a test node, and drove that node with an AC current from 0.1 to 20 GHz inside the macro, RFIN and
RFOUT in 50 ohm. Lowest Re(Zin) of the follower branch:

| core | M3 model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| landed (commit 8d4997e, no termination) | rfmode=1 | -3.0 ohm | -6.7 ohm | 0.8 ohm | -5.1 ohm |
| run E (commit 7b02cd8, 20.4 ohm termination) | rfmode=1 | -4.5 ohm | -8.8 ohm | -1.3 ohm | -6.0 ohm |
| run E | rfmode=0 | 0.8 ohm | -2.8 ohm | 4.8 ohm | -1.7 ohm |

The minimum lies at 4.4 to 6.1 GHz. The termination moves it down by 1 to 2 ohm. On the extracted core the
branch was already negative before the termination at three corners. The extraction simulates M3 finger by
finger, and the single-finger RF model gives less gate resistance and more gate capacitance than the
schematic's ten-finger cells, so the schematic's margin (18 to 25 ohm with rfmode=1) did not carry over.

## Decision

Not changed. Seen from d2, -9 ohm in series with the branch's reactance (about -j200 ohm at 5 GHz) is a
parallel resistance near -4.5 kohm, against R_L, the load coil and R_f at that node, and the whole
amplifier is stable: Mu is above 1.05 at every corner with the ideal supply and in the package, and the
kicked transient in the package decays in every case, also with a 0.2 nH output load
(`make package-kick`, doc/package.md). A stopper of 35 ohm (rsil, l = 18 um) in the same testbench brought
the branch to 0.1 ohm at ss_cold, but netlist edits of run E's core gave S21 10.64 dB at ss_hot, under
the 10.8 dB that the band work needs. The test node's figures are from scratch runs that are not committed.
