# Via4 cuts off the 5 nm grid

The vss_buf strap of the range switch first failed DRC with 36 V4.a and 18 V4.b errors. Its Via4 band
ran between two edges whose sum was an odd number of 5 nm steps, so the array's centred origin fell
on half a grid step. Each cut's corners were then snapped one by one, and the cuts came out 0.185 or
0.195 um wide with spaces to match.

Fix: `devices.cuts` snaps the array's origin to the grid before placing cuts. Every other array in the
core already started on the grid, and the rebuilt core differed only in this strap's cuts.
