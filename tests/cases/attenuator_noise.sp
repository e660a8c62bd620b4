matched 3 dB attenuator at 290 K, noise figure known to equal its loss
.options sparse
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rshunt1 in 0 292.40
Rseries in out 17.615
Rshunt2 out 0 292.40
Rload out 0 50 noisy=0
.control
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
