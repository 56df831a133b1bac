# Bias: second stable state through vcas

## Failure

In an early version of dewal_bias the sinks that set vcas and vsf one I*R drop below VDD
had their gates on vgn, the gate of the beta-multiplier pair. The operating point at ss_hot
(schematic, scratch run with a stand-in input stage) settled in a second state:

| node or figure | second state | intended |
|---|---|---|
| vgn | 1.08 V (VDD) | 0.63 V |
| vcas | 0.34 V | 0.98 V |
| id1 | 0.11 mA | 5.5 mA |

## Cause

Ma sits under a cascode whose gate is vcas. With vgn at VDD the sinks draw far more than their
design current, pull vcas below the cascode threshold and cut Ma off. Nothing then pulls vgn
down, so the state holds itself.

## Fix

The sinks now take their gate from vbn, the diode-connected M4 replica. vbn can never rise
above the Vgs of a diode at the PMOS mirror current, so the sink current stays bounded and vcas
cannot fall far enough to starve Ma. At all four corners, transients started from vgn at VDD
with vcas at 0 or 0.3 V, and from a held zero state, now end in the intended state (schematic,
scratch runs).
