.subckt lna_stage1 rfin s1_out lm_a lm_b vg1 vg2 vdd vss

* input coupling
* 15 pF, 15 ohm at 0.7 GHz, bottom plate on rfin
XCIN g1 rfin sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* common-source device
* 6.8 mA, gm near 80 mS; 80 fingers of 5 um, four replica units at 1:20
XM1 lm_a g1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* common-gate device and its gate decoupling
* 40 fingers of 5 um, two replica units; half the drain capacitance of 80 fingers on s1_out
XM2 s1_out g2 lm_b vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* 2 kohm, parts the local decoupling from the bias line
XRG2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1
* 5 pF, 8 ohm at 4 GHz, placed at M2's gate
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* load
* 125 ohm, 0.85 V at 6.8 mA; M2 keeps 0.15 V over VDSAT at ss_hot
XRD1 vdd s1_out sky130_fd_pr__res_generic_po w=10 l=25.75

* shunt feedback
* 15 pF, 15 ohm at 0.7 GHz, bottom plate on fm
XCF1 s1_out fm sky130_fd_pr__cap_mim_m3_1 w=87 l=87
* 230 ohm, sets the input match with gm1 and the load
XRF1 fm g1 sky130_fd_pr__res_generic_po w=2 l=9.3

* gate bias through the feedback node
* Below the CF1 corner the feedback turns capacitive while gm stays, and K of the stage
* alone falls under 1 between 10 and 100 MHz. The gate is therefore fed through RF1 and
* RSH from vb1, held at AC ground by CB1, so RSH loads the gate where CF1 no longer ties
* fm to s1_out. In the band RSH loads s1_out instead, at a cost of about 0.5 dB of gain.
* 1 kohm; vb1 is an AC ground, so its noise is filtered, and a larger feed lets CB1
* and the feedback capacitors set a start-up tail of several microseconds
XRG1 vg1 vb1 vss sky130_fd_pr__res_high_po w=1 l=2
* 40 pF; with 30 pF, K of the stage falls to 0.92 at 10 MHz
XCB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
* 200 ohm; 250 ohm lets K of the stage fall to 0.93 near 50 MHz
XRSH vb1 fm sky130_fd_pr__res_generic_po w=2 l=8.04

* wire loads
* estimate, pad route and the CIN bottom plate
Cw_rfin rfin vss 110f
* estimate
Cw_g1 g1 vss 40f
* estimate, CF1 bottom plate
Cw_fm fm vss 120f
* estimate, route to the inductor port
Cw_lm_a lm_a vss 40f
* estimate, route to the inductor port
Cw_lm_b lm_b vss 40f
* estimate
Cw_s1_out s1_out vss 40f

.ends lna_stage1
