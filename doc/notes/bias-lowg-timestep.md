# Startup bench: time step collapse on the LOWG edge

## Failure

The first startup bench ran with `reltol=1e-4 method=gear`. In the mismatch run at tt
(`signoff sim signoff/dewal.toml startup --corner tt`), 5 of the 10 samples stopped with
"Timestep too small; time = 5.00087e-06 ... trouble with node rfin", inside the 1 ns LOWG edge.
Before the guard described below, ngspice still printed an average over the missing low-range
window as 0, and the bench printed a supply current from it.

## Cause

The step control collapses while the range switches turn on and their gate charge reaches g1
and, through Lg and C_in, the input pad. We did not find the device that starts it. On the
failing sample, maxord=2, abstol=1e-10, gmin=1e-11, rshunt=1e12, itl4=100 and method=trap each
still failed.

## Fix

- The bench sets chgtol=1e-16. With it every sample ran at tt and at the other three corners
  (10 samples each).
- The bench prints no figure and echoes an error when the transient ends before 7 us, so a
  stopped run can never report a stale or empty window.
