* lna_core: the drawn cell, both stages with their bias; the midpoint inductor stays outside
.subckt lna_core rfin s1_out s2_in rfout lm_a lm_b vdd vss

* signal path
Xs1 rfin s1_out lm_a lm_b vg2 vdd vss lna_stage1
Xs2 s2_in rfout vg3 vdd vss lna_stage2

* bias
Xbias iref2 iref3 vdd vss lna_bias
Xdist iref2 iref3 vg2 vg3 vdd vss lna_bias_dist

* midpoint damping
* 1.5 ohm across LM, the least damping that holds stage 1 stable; any more costs noise and input
* match, and undamped the loop turns regenerative near 2.7 GHz (doc/noise.rst)
XRdamp lm_a lm_b sky130_fd_pr__res_generic_po w=52.8 l=1.65

.ends lna_core
