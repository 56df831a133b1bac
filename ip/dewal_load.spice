* Shunt-peaked load resistor
.subckt dewal_load d2 ld vss
XRl d2 ld vss rppd w=10u l=1.6u                 ; 48.6 ohm, 0.29 V drop at 6 mA, peaked by the 4.4 nH coil
.ends dewal_load
