Matched 6 dB pi pad at 105 C between port sources, as the package bench wires its ports
* Both port sources hold a noiseless 50 ohm, so the source's noise comes from Rsource at 290 K
* through Esource. F = 1 + 3*378.15/290 as with a plain source resistor, and S21 = 1/2.
.temp 105
V1 port_in 0 dc 0 ac 1 portnum 1 z0 50
Esource port_in in source_noise 0 1
Rsource source_noise 0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 150
R2 in out 37.5
R3 out 0 150

.control
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(out) v1 lin 39 3.1e9 5e9
setplot previous
wrdata attenuator_ports_noise.txt inoise_spectrum
destroy all
sp lin 39 3.1e9 5e9
let Rbase = 50
wrs2p attenuator_ports.s2p
.endc
.end
