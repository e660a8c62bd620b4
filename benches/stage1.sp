LNA stage 1 alone: stability with the midpoint inductor
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

Vdd vdd 0 {vdd}

* stage 1 with the midpoint inductor, s1_out through the bench's own DC block, as copy 1 of the stages bench
V1 in1 0 dc 0 ac 1 portnum 1 z0 50
V2 out1 0 dc 0 ac 0 portnum 2 z0 50
X1 in1 s1_out1 s2_in1 rfout1 lm_a1 lm_b1 vdd 0 en mute byp byp_n lna_core
Vlm1 lm_a1 lm_x1 0
Xlm1 lm_x1 lm_b1 inductor_q10 l={lm_midpoint}
Cblock1 s1_out1 out1 1n
Rterm1 s2_in1 0 50
Rload1 rfout1 0 50

.control
sp dec 40 1e7 2e10
let Rbase = 50
wrs2p stage1.s2p
.endc
.end
