.subckt lna_stage2 s2_in rfout vg3 vdd vss

* input coupling and gate bias
* 8 pF, 28 ohm at 0.7 GHz, bottom plate on s2_in
XCC gate s2_in sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 10 kohm feed, 2 MHz corner with CC
XRG vg3 gate vss sky130_fd_pr__res_high_po w=1 l=30
* 5 ohm gate stopper, holds K above 1 up to 20 GHz
XRS gate g3 sky130_fd_pr__res_generic_po w=10 l=1

* common-source device
* 10 mA, gm near 73 mS, 5 um fingers as in the bias replica
XM3 drain g3 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* drain load
* 92 ohm, leaves 0.3 V over VDSAT at ss_hot where it reaches 112 ohm
XRD2 vdd drain sky130_fd_pr__res_generic_po w=10 l=19

* shunt feedback
* CF2 is far larger than a DC block needs. Below 1/(2 pi RF2 CF2) the feedback
* turns capacitive while gm stays real, and K of the stage alone falls under 1
* at 10 MHz (0.3 with 4 pF, 0.99 with 50 pF at ff_cold). Its bottom plate sits
* between the halves of RF2, off both the gate and the drain.
* 198 ohm, half of RF2
XRF2A drain fba sky130_fd_pr__res_generic_po w=2 l=8
* 60 pF
XCF2 fba fbb sky130_fd_pr__cap_mim_m3_1 w=173 l=173
* 198 ohm, half of RF2
XRF2B fbb gate sky130_fd_pr__res_generic_po w=2 l=8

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
CW6 fbb vss 360f
* estimate, wiring and COUT bottom plate
CW7 rfout vss 120f
.ends
