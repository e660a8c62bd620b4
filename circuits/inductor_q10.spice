* lumped midpoint inductor, Q = 10 at 4 GHz from its series resistance
.subckt inductor_q10 a b l=13n
L1 a mid {l}
R1 mid b {2*3.14159265*4e9*l/10}
.ends inductor_q10
