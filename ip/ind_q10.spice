* Lumped off-core inductor, Q near 10 across 3.1 to 5 GHz
.subckt ind_q10 a b l=1n
.param w0 = {2*3.141592653589793*4e9}

* A series R alone would give Q = 12.5 at 5 GHz, so half the loss sits in a shunt R.
Lcoil a mid {l}
Rseries mid b {w0*l/20}
Rshunt a b {20*w0*l}
.ends ind_q10
