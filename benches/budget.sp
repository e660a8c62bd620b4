LNA noise budget at 2 and 4.2 GHz, each device's share of F - 1, schematic
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc
.options sparse

Vdd vdd 0 {vdd}
Vsrc src 0 dc 0 ac 1
* noiseless source and load, as in the noise bench
Rsrc src in 50 noisy=0
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50 noisy=0

.control
noise v(out) Vsrc lin 2 2e9 4.2e9 1
setplot noise1
set filetype=ascii
write budget.raw

ac lin 12 2e9 4.2e9
let gain1 = mag(v(xdut.interstage) / v(xdut.xcore.xs1.g1))
wrdata gain1.txt gain1
.endc
.end
