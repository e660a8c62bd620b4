series 50 ohm then shunt 100 ohm at 290 K, seen from seven noiseless sources
* Known answer with G = 1/100 and R = 50: Fmin = 1 + 2 (sqrt(GR (1 + GR)) + GR) = 3.7320508,
* Rn = R (1 + GR) = 75 ohm and Zopt = sqrt(R/G + R^2) = 86.602540 ohm, all noise scaled by T/T0.
.options sparse
.temp 16.85
Vsrc src 0 dc 0 ac 1
Rsrc src a 50 noisy=0
Lsrc a b 1e-15
Csrc b in 1e-6
Rseries in out 50
Rshunt out 0 100
.control
set filetype=ascii
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise1
write fit_0.raw inoise_spectrum
alter Rsrc 25
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise3
write fit_1.raw inoise_spectrum
alter Rsrc 100
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise5
write fit_2.raw inoise_spectrum
alter Rsrc 50
alter Lsrc 5e-9
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise7
write fit_3.raw inoise_spectrum
alter Lsrc 1e-15
alter Csrc 1e-12
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise9
write fit_4.raw inoise_spectrum
alter Rsrc 25
alter Csrc 3e-12
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise11
write fit_5.raw inoise_spectrum
alter Rsrc 100
alter Lsrc 3e-9
alter Csrc 1e-6
noise v(out) Vsrc lin 8 0.7e9 4.2e9
setplot noise13
write fit_6.raw inoise_spectrum
.endc
.end
