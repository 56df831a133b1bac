Matched 6 dB pi pad, noise at 290 K with a noisy load
* The load adds as much output noise as the source and pad together, so the noise factor doubles to 8.
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
R1 in 0 150
R2 in out 37.5
R3 out 0 150
Rload out 0 50

.control
noise v(out) Vsrc lin 39 3.1e9 5e9
setplot noise1
wrdata attenuator_noise_load.txt inoise_spectrum
.endc
.end
