# A substrate-tie dummy in the extracted core

The first scratch split runs moved a device whose four terminals are all vss (`as=1.41848n
ps=2.78075m`) onto an ideal ground with the other moved sources, and read the tie ground as about
2.5 pF better grounded than it is.

Cause: Magic lumps the substrate ties' p+ diffusion into one dummy NMOS with all terminals on vss.
Its drain and source are the ties themselves, not a junction of the circuit.

Fix: design/ground_split.py keeps that device whole on the tie ground (group tie_dummy), and its
tests hold that.
