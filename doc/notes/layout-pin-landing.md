# Vias stacked twice at block pins

The first assembly of the core put a via stack of its own on each block pin that it reached on
another metal. Most pins already carried a stack inside their block, so the two sets of cuts lay
over each other at small offsets and DRC read them as cuts of the wrong size and spacing (V3.a, V3.b,
V4.a, V4.b and V4.b1 at the range switch's g1 and d2, the buffer's d2 and vsf).

Fix: every block pin now states the metals that its own stack reaches, and the top cell lands on one of
those with wire alone. Only the vbn line, which runs on Metal2, adds one Metal2 to Metal3 via above
the buffer's pin.
