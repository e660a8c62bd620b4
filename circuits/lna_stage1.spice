.subckt lna_stage1 rfin s1_out lm_a lm_b vg1 vg2 vdd vss

* input coupling
* 15 pF, 15 ohm at 0.7 GHz, bottom plate on rfin
XCIN g1 rfin sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* common-source device
* 7 mA, gm near 83 mS; 80 fingers of 5 um, four replica units at 1:20
XM1 lm_a g1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* common-gate device and its gate decoupling
* 80 fingers of 5 um, as M1; VGS 60 mV below a 200 um device
XM2 s1_out g2 lm_b vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
* 2 kohm, parts the local decoupling from the bias line
XRG2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1
* 5 pF, 8 ohm at 4 GHz, placed at M2's gate
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* load
* 76 ohm, keeps M1 and M2 0.1 V out of triode at 10.7 mA, 1.62 V and low resistors
XRD1 vdd s1_out sky130_fd_pr__res_generic_po w=10 l=15.6

* shunt feedback
* 10 pF, 23 ohm at 0.7 GHz, bottom plate on fm
XCF1 s1_out fm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
* 240 ohm, sets the input match with gm1 and the load
XRF1 fm g1 sky130_fd_pr__res_generic_po w=2 l=9.7

* gate bias through the feedback node
* Below the CF1 corner the feedback turns capacitive while gm stays, and K of the stage
* alone falls to 0.2 at 10 MHz. The gate is therefore fed through RF1 and RSH from vb1,
* held at AC ground by CB1, so RSH loads the gate only where CF1 no longer ties fm to s1_out.
* 10.9 kohm, 0.33 us with CB1
XRG1 vg1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10
* 30 pF; 20 pF lets K fall under 1 at 10 MHz
XCB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=122 l=122
* 233 ohm, the largest that keeps K above 1 at ss_cold
XRSH vb1 fm sky130_fd_pr__res_generic_po w=2 l=9.4

* wire loads
* estimate, pad route and the CIN bottom plate
Cw_rfin rfin vss 110f
* estimate
Cw_g1 g1 vss 40f
* estimate, CF1 bottom plate
Cw_fm fm vss 80f
* estimate, route to the inductor port
Cw_lm_a lm_a vss 40f
* estimate, route to the inductor port
Cw_lm_b lm_b vss 40f
* estimate
Cw_s1_out s1_out vss 40f

.ends lna_stage1
