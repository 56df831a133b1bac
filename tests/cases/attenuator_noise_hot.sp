Matched 6 dB pi pad at 105 C, noise with the source resistor alone at 290 K
* The source is moved to 290 K from its own temperature, as the noise bench does at every corner.
* The pad stays at 378.15 K, so F = 1 + 3*378.15/290.
.temp 105
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
R1 in 0 150
R2 in out 37.5
R3 out 0 150
Rload out 0 50 noisy=0

.control
op
let source_dtemp = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&source_dtemp
noise v(out) Vsrc lin 39 3.1e9 5e9
setplot previous
wrdata attenuator_noise_hot.txt inoise_spectrum
.endc
.end
