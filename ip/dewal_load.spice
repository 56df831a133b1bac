* Shunt-peaked load resistor
.subckt dewal_load d2 ld vss
XRl d2 ld vss rppd w=10u l=0.9u                 ; 28.9 ohm, the 5 nH coil sets the gain near 5 GHz, and a lower Q at the peak leaves more at 5 GHz
.ends dewal_load
