# Bias: zero state not left at ss_cold

## Failure

The first start-up circuit had a weak PMOS pulling a node up against an NMOS diode, and that
node drove an injector from vbp into vgn. It passed the 0.1 us supply ramp at every corner,
because the ramp couples enough charge into the generator to start it. With VDD already up and
the generator held in its zero state until 1 us, the release test at ss_cold (schematic,
scratch run) showed vb1 still at 25 mV 1.5 us after release.

## Cause

The diode node sat near 0.42 V at ss_cold, only a little above the injector's threshold. The
injector lifted vgn by about 0.2 V and then turned itself off, long before Mb drew enough to
pull down vbp, whose 2 pF of PMOS gate needs several microamperes to move.

## Fix

The start node now hangs from a diode-connected PMOS (Ms1) and is pulled down only by a sink
on vbn (Ms2). In the zero state vbn is low, the start node sits within 0.17 V of VDD and Ms3 drives
0.12 to 0.48 mA. Once vbn is up, the start node drops to VDD minus the PMOS Vsg, which lies below
vbp and vgn, and Ms3 is off by 0.4 V or more at every corner.

Release from the held zero state to vb1 within 1% (schematic, scratch runs):

| case | time after release |
|---|---|
| tt, ss_hot, ff_cold | 65 to 95 ns |
| ss_cold | 195 ns |
| tt, 10 mismatch seeds | 75 to 80 ns |
| ss_cold, 10 mismatch seeds | 171 to 215 ns |

The price is the running current of Ms1 and Ms2, 7 uA at tt.
