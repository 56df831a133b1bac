Transconductor with feedback capacitance, S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 50
G1 0 out in 0 20m
R2 out 0 100
C1 in out 0.1p
.csparam Rbase=50

.control
sp lin 399 0.1e9 20e9
wrs2p transconductor.s2p
.endc
.end
