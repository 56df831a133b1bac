# R_cs cut off from vcas when it was shortened

R_cs hangs from the bias block's vdd strap, and its lower head meets the vcas trunk through a
Metal1 to Metal3 stack. The trunk ran up only as far as the gate bar of Mca, which was enough
while R_cs was 14.5 um long and its head lay below the bar. At 4 um the head sits above the bar, so
the stack stopped in the air. LVS found vcas split from R_cs's end, DRC found a Via2 without Metal3
(M3.c1), and the drawn core's S21 fell to -30 dB at ss_hot, because the sink Mcs then pulled vcas
down with nothing from vdd to hold it up.

Fix: the vcas trunk now runs up to whichever is higher, the gate bar or R_cs's head, like the vsf
trunk to R_fs.
