# Back termination on the drawn core

## Failure

The back termination was first sized at 17.8 ohm (rppd, w = 20 um, l = 1.1 um) on netlist edits of the
landed extracted core, where the package bench gave the high range's Mu 1.028 at ff_cold. Once the
termination, the range switch's vss_buf return and the 3.9 ohm damping resistor were drawn, the whole
sign-off run on commit 98587a5 gave pkg_mu_high 1.003 at ff_cold, with S22 -9.09 dB there. The row was met,
but with no margin against the lead and the mutual that the package sweep varies.

## Cause

The drawn termination adds about 32 fF on its inner node bo and 21 fF on rfout, and the redrawn
range switch moved the wiring at d2. Each cut in d2's load raises the high range's gain at ff_cold a
little, and the loop through the tie ground's lead closes near 4.9 GHz with less damping.

## Fix

R_bt is 20.4 ohm (l = 1.3 um; 18.8 ohm at ff_cold and 22.1 ohm at ss_hot). Netlist edits of that run's
extracted core gave, at ff_cold in the package, Mu 1.061 with l = 1.5 um, 1.057 with 1.3 um and 1.003 with
1.1 um, and at ss_hot with the ideal supply S21 10.73, 11.00 and 11.28 dB. 1.3 um keeps S21 at ss_hot
above its 10.8 dB target with 0.2 dB to spare. The sign-off run on commit 7b02cd8 (run E) then gave
pkg_mu_high 1.057 and S22 -10.02 dB (high range) and -9.99 dB (low range) at ff_cold.
