* Shunt-peaked load resistor
.subckt dewal_load d2 ld vss
XRl d2 ld vss rppd w=10u l=0.65u                ; 24 ohm, the 5 nH coil sets the gain near 5 GHz; lower raises S21 at ss_hot and the step at ff_cold
.ends dewal_load
