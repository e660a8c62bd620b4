* lna_core: the drawn cell, both stages with their bias; the midpoint inductor stays outside
.subckt lna_core rfin s1_out s2_in rfout lm_a lm_b vdd vss en mute byp byp_n

* signal path
Xs1 rfin s1_out lm_a lm_b vg2 vdd vss en lna_stage1
Xs2 s2_in rfout vg3 vdd vss en mute lna_stage2

* gain-step bypass
Xbyp rfin rfout byp byp_n vss lna_bypass

* bias
Xbias iref2 iref3 vdd vss en lna_bias
Xdist iref2 iref3 vg2 vg3 vdd vss en lna_bias_dist

* midpoint damping
* 1.5 ohm across LM, the least damping that holds stage 1 stable; any more costs noise and input
* match, and undamped the loop turns regenerative near 2.7 GHz (doc/noise.rst)
XRdamp lm_a lm_b sky130_fd_pr__res_generic_po w=52.8 l=1.65

.ends lna_core
