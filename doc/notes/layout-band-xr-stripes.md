# Resonator switch loaded by its own stripes

## Failure

The first drawing of the band block passed DRC and LVS, but the drawn core's high-range S21 at
ss_hot came out at 9.96 dB (commit 95e11c6). Before the band it was 11.00 dB, and the band's switch
capacitance at d2 was expected to take about 0.72 dB of it.

## Cause

XMres was drawn like the range switches, with the kit's Metal2 over its source and drain stripes and
a Metal3 strap over each half of its fingers. Magic put 16.7 fF of wiring on xr, 9.6 fF of it to vss_buf
between the interleaved strips and under the straps. xr's capacitance adds to the switch's off
capacitance, and C_res passes the sum to d2, so the 13.5 fF from xr to vss_buf, vss and bon cost
about 10 fF at d2.

## Fix

XMres is drawn without the kit's Metal2 (Met2Cont = No), as M1 and M2 are, and one Metal2 line at each
end of the fingers takes the drains (on C_res's side) or the sources. bon reaches the gate from the
right and no longer runs beside C_res. xr carries 11.1 fF of wiring, 4.5 fF of it to vss_buf, and
S21 at ss_hot is 10.07 dB (commit 84d952a). Of what is left, 2.5 fF goes to vss, most of it from
C_res's own bottom plate, and 2.7 fF couples to d2 and fa, which xr follows in the high range.
