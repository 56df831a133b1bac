# Buffer sink modulated through vbn

The first cut of the output buffer had vbn driven only by the bias unit. Its gain from d2 to the 50 ohm
load was about 0.7 dB below what the follower's own conductances predict, and the loss appeared above a
few hundred megahertz.

## Cause

M4 has 60 fingers and about 124 fF of gate-drain overlap. That capacitance couples the swing at the
follower source (s3) onto vbn. At RF the only other load on vbn is the gate capacitance of M4 and the
diode-connected unit in the bias block (about 0.8 kohm). vbn therefore follows s3 by a few percent, and
the gm of M4 turns that into a current that opposes the follower. It acts like an extra conductance of
several millisiemens beside the 20 mS of the load.

## Fix

A 2 pF cap_cmim from vbn to vss sits inside the buffer, next to M4. It holds vbn still at RF and keeps
the buffer independent of the output impedance of the bias block.

## Figures

Schematic, scratch testbench outside signoff (ideal 150 uA into one vbn unit, vsf at VDD - 0.1 V,
60 ohm source at d2, 150 fF pad and 50 ohm at rfout), ngspice AC analysis.

| corner | gain d2 to rfout, 3.1 / 5 GHz, without C_bn | with 2 pF C_bn |
|---|---|---|
| tt | -5.08 / -5.27 dB | -4.37 / -4.53 dB |
| ss_hot | -5.34 / -5.64 dB | -4.66 / -4.94 dB |
