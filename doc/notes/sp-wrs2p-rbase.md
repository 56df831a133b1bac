# sp bench: wrs2p needs Rbase

## Failure

The first sp bench stopped after each `sp` with "Error: No Rbase vector given", and wrote no
Touchstone file.

## Cause

ngspice 45's `wrs2p` takes the reference resistance from a vector named Rbase, which the `sp`
analysis does not make.

## Fix

The bench sets `let Rbase = 50` after each `sp`. A pytest case runs `sp` and `wrs2p` on a resistive
pad and reads the file back.
