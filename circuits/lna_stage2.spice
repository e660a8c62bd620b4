.subckt lna_stage2 s2_in rfout vg3 vdd vss en mute

* input coupling and gate bias
* 7.3 pF in four 30 um units, bottom plates on s2_in
XCC_1 gate s2_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_2 gate s2_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_3 gate s2_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_4 gate s2_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 3 kohm feed; 10 kohm charging CF2 through the stage's gain held start-up near 10 us
XRG vg3 gate vss sky130_fd_pr__res_high_po_0p69 l=5.3
* 15 ohm gate stopper. With RF2 this large the feedback no longer damps the
* Cgd loop: with 5 ohm, K of the stage falls to 0.7 near 10 GHz at ff_cold.
XRS gate g3 sky130_fd_pr__res_generic_po w=10 l=3

* common-source device
* 9 mA, gm near 70 mS, 5 um fingers as in the bias replica
XM3 drain g3 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* supply header
* 300 um, about 11 ohm: 0.1 V at 9 mA. In bypass its drain capacitance ends RD2 at rfout, so it is no
* wider; its 1:20 copy sits above M3's replica string. 15 um fingers, so that the copy is one of them.
XH2 top2 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38

* drain load
* 97 ohm at 9 mA, leaves 0.37 V over VDSAT at ss_hot where it reaches 118 ohm
XRD2 top2 drain sky130_fd_pr__res_generic_po w=10 l=20

* shunt feedback
* RF2 is set for stage 1's load rather than for this stage's gain: A2 is near
* gm RL already, and the larger RF2 lifts the input resistance that RD1 sees.
* CF2 stays large because below 1/(2 pi RF2 CF2) the feedback turns capacitive
* while gm stays real, and K of the stage alone falls at 10 MHz. Its bottom
* plates sit between the halves of RF2.
* 595 ohm, half of RF2
XRF2A drain fba sky130_fd_pr__res_generic_po w=2 l=24
* 29 pF in sixteen 30 um units
XCF2_1 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_2 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_3 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_4 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_5 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_6 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_7 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_8 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_9 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_10 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_11 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_12 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_13 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_14 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_15 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2_16 fba fbb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 595 ohm, half of RF2
XRF2B fbb gate sky130_fd_pr__res_generic_po w=2 l=24

* output coupling
* 14.6 pF in eight 30 um units, bottom plates on rfout
XCOUT_1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_2 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_3 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_4 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_5 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_6 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_7 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUT_8 drain rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down
* Long devices slow the header's gate to tens of ns: a fast edge moves the drain by 1.8 V within a
* nanosecond and pushes it through COUT into rfout, which the closed bypass joins to rfin.
XIP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mute
* Holds M3's gate itself at vss, at RF too, so the stage is off within a cycle; held through the
* 3 kohm feed alone, the gate took 100 ns to fall
XMUTE gate mute vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends
