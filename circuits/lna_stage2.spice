.subckt lna_stage2 s2_in rfout vg3 vdd vss

* input coupling and gate bias
* 8 pF, 28 ohm at 0.7 GHz, bottom plate on s2_in
XCC gate s2_in sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 3 kohm feed; 10 kohm charging CF2 through the stage's gain held start-up near 10 us
XRG vg3 gate vss sky130_fd_pr__res_high_po w=1 l=8
* 15 ohm gate stopper. With RF2 this large the feedback no longer damps the
* Cgd loop: with 5 ohm, K of the stage falls to 0.7 near 10 GHz at ff_cold.
XRS gate g3 sky130_fd_pr__res_generic_po w=10 l=3

* common-source device
* 9 mA, gm near 70 mS, 5 um fingers as in the bias replica
XM3 drain g3 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* drain load
* 97 ohm at 9 mA, leaves 0.37 V over VDSAT at ss_hot where it reaches 118 ohm
XRD2 vdd drain sky130_fd_pr__res_generic_po w=10 l=20

* shunt feedback
* RF2 is set for stage 1's load rather than for this stage's gain: A2 is near
* gm RL already, and the larger RF2 lifts the input resistance that RD1 sees.
* CF2 stays large because below 1/(2 pi RF2 CF2) the feedback turns capacitive
* while gm stays real, and K of the stage alone falls at 10 MHz: 1.25 with 30 pF
* at ff_cold, 0.95 with 15 pF. Its bottom plate sits between the halves of RF2.
* 595 ohm, half of RF2
XRF2A drain fba sky130_fd_pr__res_generic_po w=2 l=24
* 30 pF
XCF2 fba fbb sky130_fd_pr__cap_mim_m3_1 w=122 l=122
* 595 ohm, half of RF2
XRF2B fbb gate sky130_fd_pr__res_generic_po w=2 l=24

* output coupling
* 15 pF, 15 ohm at 0.7 GHz, bottom plate on rfout
XCOUT drain rfout sky130_fd_pr__cap_mim_m3_1 w=87 l=87

* wire loads
* estimate, wiring and CC bottom plate
CW1 s2_in vss 70f
* estimate
CW2 gate vss 30f
* estimate
CW3 g3 vss 20f
* estimate
CW4 drain vss 40f
* estimate
CW5 fba vss 20f
* estimate, CF2 bottom plate
CW6 fbb vss 180f
* estimate, wiring and COUT bottom plate
CW7 rfout vss 120f
.ends
