* lna_core: the drawn cell, both stages with their bias; the midpoint inductor stays outside
.subckt lna_core rfin s1_out s2_in rfout lm_a lm_b vdd vss

* signal path
Xs1 rfin s1_out lm_a lm_b vg2 vdd vss lna_stage1
Xs2 s2_in rfout vg3 vdd vss lna_stage2

* bias
Xbias iref2 iref3 vdd vss lna_bias
Xdist iref2 iref3 vg2 vg3 vdd vss lna_bias_dist

* midpoint damping
* 1.5 ohm across LM. Any larger value costs noise and input match, because the formula puts
* the midpoint current transfer near -C2/C1 at 4 GHz; see doc/failures.rst.
XRdamp lm_a lm_b sky130_fd_pr__res_generic_po w=40 l=1.25

* wire loads
* estimate, top-metal inductor ports
Cw_lm_a lm_a vss 20f
Cw_lm_b lm_b vss 20f
* estimate, COUT to the output port
Cw_rfout rfout vss 30f

.ends lna_core
