Matched 6 dB pi pad, noise with every resistor at 290 K
* .temp 16.85 holds the source resistor and the pad at 290 K, so the noise figure is the 6.02 dB loss.
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
R1 in 0 150
R2 in out 37.5
R3 out 0 150
Rload out 0 50 noisy=0

.control
noise v(out) Vsrc lin 39 3.1e9 5e9
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum
.endc
.end
