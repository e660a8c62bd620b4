* lna_core: the drawn cell, both stages with their bias; the midpoint inductor stays outside
.subckt lna_core rfin s1_out s2_in rfout lm_a lm_b vdd vss

* signal path
Xs1 rfin s1_out lm_a lm_b vg1 vg2 vdd vss lna_stage1
Xs2 s2_in rfout vg3 vdd vss lna_stage2

* bias
Xbias iref1 iref2 iref3 vdd vss lna_bias
Xdist iref1 iref2 iref3 vg1 vg2 vg3 vdd vss lna_bias_dist

* midpoint damping
* 33 ohm across LM holds the midpoint current transfer within 45 degrees at ff_cold
XRdamp lm_a lm_b sky130_fd_pr__res_generic_po w=6 l=4.1

* wire loads
* estimate, top-metal inductor ports
Cw_lm_a lm_a vss 20f
Cw_lm_b lm_b vss 20f
* estimate, COUT to the output port
Cw_rfout rfout vss 30f

.ends lna_core
