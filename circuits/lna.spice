* lna: the core with its midpoint inductor, the interstage joined
* LM from L = (C1 + C2)/(w^2 C1 C2) at 4 GHz with C1 and C2 of the extracted core at tt, as the
* stages bench prints them
.param lm_midpoint = 6.81n

.subckt lna rfin rfout vdd vss en mute byp byp_n
Xcore rfin interstage interstage rfout lm_a lm_b vdd vss en mute byp byp_n lna_core
Xlm lm_a lm_b inductor_q10 l={lm_midpoint}

* estimate, s1_out to s2_in at the level above
Cw_interstage interstage vss 30f
.ends lna
