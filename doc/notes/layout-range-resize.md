# The range switch after C_s3 shrank

The range switch's caps hung from one top line that C_s3 set, since at 2.8 pF it was the tallest
stack above R_sh. At 1.0 pF (26 um) the line fell 17 um. C_s1 and C_s2 came down with it, C_s1 over
Msw1, and R_f_lo, which hangs under C_s1, ended up below Msw1 against R_sw1. The rail had ended at
C_s3's edge, 0.04 um past R_sw3's far head, so that head now dropped onto nothing.

On the unchanged scripts LVS found 36 nets against 35, with fb, fc and the switch gate net unmatched
and vss short of one rppd end (R_sw3's). DRC found pSD.b, EXTB.b, EXTB.c and V2.b where R_f_lo met
R_sw1.

Fix: the top line is the highest of C_s3 on R_sh and of C_s1 and C_s2 above Msw1 with R_f_lo and
the fc tab under them. C_s3 now sits on R_sh, so fd stays short while the feedback side sets the
line, and d2's TopMetal1 bridge reaches down to C_s3's plate. The rail and its ptap row run to
R_sw3's far head. The block is 58.1 um tall, 2.3 um less than with the 2.8 pF C_s3.
