* Shunt-peaked load resistor
.subckt dewal_load d2 ld vss
XRl d2 ld vss rppd w=10u l=1.15u                ; 36.9 ohm, 0.18 V drop at 5 mA, the 5 nH coil sets the gain near 5 GHz
.ends dewal_load
