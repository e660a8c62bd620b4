LNA stability from 10 MHz to 20 GHz
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

Vdd vdd 0 {vdd}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Xdut in out vdd 0 en mute byp byp_n lna

.control
sp dec 40 1e7 2e10
let Rbase = 50
wrs2p lna.s2p
.endc
.end
