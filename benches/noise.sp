LNA noise figure from 0.7 to 4.2 GHz, 50 ohm source at 290 K
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc
.options sparse

Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
* Noiseless source: the post adds its noise at 290 K, because ngspice takes temp= on a
* resistor instance as a rise above the circuit temperature
Rsrc src in 50 noisy=0
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50 noisy=0

.control
noise v(out) Vsrc lin 36 0.7e9 4.2e9
setplot noise1
wrdata inoise.txt inoise_spectrum

* Stage-1 gain for the gate-resistance term, from the input port rather than M1's gate, because
* the drawn core keeps only its ports. It reads a little low, so the term reads a little high.
ac lin 36 0.7e9 4.2e9
let gain1 = mag(v(xdut.interstage) / v(in))
wrdata gain1.txt gain1

* midpoint inductor shorted, for its share of the noise figure
alter l.xdut.xlm.l1 1e-15
alter r.xdut.xlm.r1 1e-3
noise v(out) Vsrc lin 36 0.7e9 4.2e9
setplot noise3
wrdata inoise_lm_short.txt inoise_spectrum
.endc
.end
