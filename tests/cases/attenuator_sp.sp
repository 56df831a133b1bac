Matched 6 dB pi pad, S-parameters
* From Z0 = 50 ohm with S21 = 1/2: shunt 50*(2+1)/(2-1) = 150 ohm, series 50*(4-1)/4 = 37.5 ohm
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 150
R2 in out 37.5
R3 out 0 150

* wrs2p stops with 'No Rbase vector given' without this line
.csparam Rbase=50

.control
sp lin 399 0.1e9 20e9
wrs2p attenuator.s2p
.endc
.end
