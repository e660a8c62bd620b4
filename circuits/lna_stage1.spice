* lna_stage1: shunt-feedback cascode, midpoint inductor taken out at lm_a and lm_b
.subckt lna_stage1 rfin s1_out lm_a lm_b vg1 vg2 vdd vss

* input DC block and gate feed
* 15 pF, 11 ohm at 0.7 GHz
XCIN rfin g1 sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* 10.9 kohm, its noise is a few hundredths of a dB
XRG1 vg1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=10

* common-source device
* 6 mA, 40 fingers of 5 um, copied 1:20 by the bias replica
XM1 lm_a g1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* common-gate device and its gate decoupling
* same size as M1, which the cascode replica assumes
XM2 s1_out g2 lm_b vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* about 1.9 kohm, parts the local decoupling from the bias line
XRG2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1
* 5 pF, 8 ohm at 4 GHz, placed at M2's gate
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* load and shunt feedback
* 82 ohm, the most that keeps M1 and M2 saturated at 9.2 mA and 1.62 V with low resistors
XRD1 vdd s1_out sky130_fd_pr__res_generic_po w=10 l=16.9
* 230 ohm, sets the input match with gm1 and the load
XRF1 s1_out f1 sky130_fd_pr__res_generic_po w=2 l=9.27
* 5 pF, 45 ohm at 0.7 GHz in series with RF1
XCF1 g1 f1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire loads
* estimate
Cw_rfin rfin vss 20f
* estimate, wiring and the CIN bottom plate
Cw_g1 g1 vss 110f
* estimate, CF1 bottom plate
Cw_f1 f1 vss 30f
* estimate, route to the inductor port
Cw_lm_a lm_a vss 40f
* estimate, route to the inductor port
Cw_lm_b lm_b vss 40f
* estimate
Cw_s1_out s1_out vss 40f

.ends lna_stage1
