# Model bench: a fatal follower check hid the iip3 fault

## Failure

The first whole `signoff run signoff/dewal.toml` with the fault lowg_inverter_bypassed failed its
fault check: "no item of spec:iip3_low went from pass to fail". Under the fault the low range runs at
the high range's gain, and the model bench stopped at ss_cold and ss_hot with "the follower's sink
leaves saturation inside the g3 fit". Two of four corners gave no figure, so the row was in error,
not failed, although the two corners that ran gave -9.94 dBm (tt) and -10.72 dBm (ff_cold).

## Cause

The bench compared the follower's source swing at the fit's top level (-19 dBm) with the sink's
headroom, V(s3) less M4's Vdsat from the operating point, and exited non-zero when the swing reached
it. Under the fault the swing was 214 mV against 166 mV at ss_cold and 195 mV against 110 mV at
ss_hot. So the check turned an amplifier that is too non-linear into one that could not be measured.

## Fix

Two tones at -25 dBm each peak at the amplitude of one tone at -19 dBm, so a sink that leaves
saturation at the fit's top level does so in the specification's two-tone test as well. The bench
now prints the swing against the headroom at every corner and, where the sink leaves saturation,
a line that says g3 includes its clipping; the figure stands. The bench still exits non-zero on a
failed simulation or a non-converged operating point. The design did not change: its swing at
-19 dBm is 73 to 82 mV against 110 to 377 mV of headroom over the four corners (sign-off run of
commit 3115990, extracted core), so the line does not appear for it.
