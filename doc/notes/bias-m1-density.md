# Startup bench: input stage at half the replica density

## Failure

The first whole-circuit startup run at tt (`signoff sim signoff/dewal.toml startup --corner tt`,
schematic) gave id1 = 11.0 mA and idd = 20.24 mA, which misses the 20 mA supply-current row.
M2 sat in triode (Vds 0.16 V against a Vdsat of 0.26 V).

## Cause

dewal_bias holds vb1 at the Vgs of one M1 finger carrying 100 uA, that is 25 uA/um. The
first cut of dewal_input draws M1 as 120 fingers and expects 12.5 uA/um, so M1 takes twice the
planned current. M2 keeps 60 fingers and the load drop doubles.

## Fix

The replica now carries one 50 uA unit, so M1's 120 fingers sit at 12.5 uA/um and take 6 mA.
Its cascode is a quarter-width M2 finger, which holds M2's own 50 uA/um. The startup bench then
gives id1 = 6.03 mA and idd = 15.04 mA at tt (`signoff sim signoff/dewal.toml startup --corner tt`,
schematic).
