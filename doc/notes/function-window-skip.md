# Function bench windows skipped by the solver

To bring the function bench's time down on the extracted core, its tone windows were cut from 200 to
60 periods (15 ns). The first run printed no gain: the transient had 520 points in all, and with its
50 ns step limit the solver stepped over both windows, so the DFT measures found no points.

Fix: the step limit is 2 ns, which puts several points in every window before the tone sets the step.
The quiet parts of the run cost about 900 steps more, against some 5,000 inside the windows.
