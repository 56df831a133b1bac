# The tie ground's own lead in the package

With the follower's sink and all of the decoupling on VSS_BUF, the macro still oscillated in the
package: S11 of the high range rose above 0 dB and Mu went negative at every corner (package bench
with the fault damping_on_vss_buf, and cases 5 and 6 of `make ground-split`).

Cause: VSS carries the substrate ties, so every NMOS body, the wires' substrate capacitance and both
pads return through its 0.3 nH lead. That capacitance, about 3 pF in the band, resonates with the lead
inside the band, and the output reaches the input through it. No single group taken off that ground
in scratch runs brought it back; the lead has to fall to 0.05 nH.

Fix: the damping half of the decoupling (22.6 pF behind 5.9 ohm) returns to VSS instead of VSS_BUF.
It damps the tie ground's lead as well as the supply's, and six of the seven package rows hold at
every corner. pkg_mu_high (0.655 to 0.923) does not, and stays open in signoff/pending.
