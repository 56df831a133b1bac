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

Open. One of the two blocks must change, and the bias interface fixes 25 uA/um with M1 and M2
of the same finger count. With M1 at 60 fingers in a scratch copy of dewal_input, the same bench
gives (schematic, scratch runs):

| corner | settle_us | id1_final_ma | idd_ma |
|---|---|---|---|
| tt | 0.353 | 5.96 | 15.19 |
| ss_cold | 0.479 | 4.36 | 10.66 |
| ss_hot | 0.413 | 5.41 | 13.37 |
| ff_cold | 0.294 | 6.80 | 17.76 |

M1 and M2 then keep at least 0.14 V and 0.31 V beyond Vdsat at ss_cold.
