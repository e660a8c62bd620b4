.subckt lna_bias_dist iref1 iref2 iref3 vg1 vg2 vg3 vdd vss

* M1 replica under an M2 copy
* 1:20 of M1, four 5 um fingers at M1's 15 uA/um
XM1R_1 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R_2 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R_3 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R_4 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 27 ohm, 20 x the DC drop across LM with XRdamp (1.4 ohm)
XRLM m1d m2s sky130_fd_pr__res_generic_po w=2 l=1.1
* 1:20 of M2, one copy per 20 fingers of M2
XM2R_1 iref1 vg2 m2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2R_2 iref1 vg2 m2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The divider lifts the stack top about 0.28 V above VGS1, near M2's drain, so XM2R copies M2's VDS.
* 7.2 kohm; the divider also carries the charge of the stage-1 gate feed at start-up
XRG1 iref1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=15
* 21 kohm, 39 uA
XRB1 g1 vss vss sky130_fd_pr__res_high_po w=0.69 l=45

* cascode gate
* one 5 um unit at 75 uA; with XRL2 and XRD2 it sets vg2, and so M1's VDS
XM2G iref2 iref2 s2g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 840 ohm; with XRD2 it places vg2
XRL2 s2g p2g sky130_fd_pr__res_generic_po w=1 l=16.5
* 4.0 kohm, M1's VDS near 0.27 V at tt
XRD2 p2g vss sky130_fd_pr__res_generic_po w=1 l=78

* M3 replica held at M3's drain
* 1:20 of M3, 0.25 mA each
XM3R_1 d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3R_2 d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The cascode's gate sits on vdd, so d3 follows vdd as M3's drain does.
* eight copies at 12.5 uA/um; their VGS puts d3 within 40 mV of M3's drain at tt
XMC3_1 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_2 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_3 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_4 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_5 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_6 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_7 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC3_8 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 14.7 kohm, room for XMC3
XRG3 iref3 g3 vss sky130_fd_pr__res_high_po w=0.69 l=30
* 47.6 kohm, 19 uA
XRB3 g3 vss vss sky130_fd_pr__res_high_po w=0.69 l=100

* gate feeds and decoupling
* 2 kohm, small beside the stages' own feeds so the bias side settles first
XRF1 g1 vg1 vss sky130_fd_pr__res_high_po w=1 l=5
* 2 kohm, small beside the stages' own feeds so the bias side settles first
XRF2 iref2 vg2 vss sky130_fd_pr__res_high_po w=1 l=5
* 2 kohm, small beside the stages' own feeds so the bias side settles first
XRF3 g3 vg3 vss sky130_fd_pr__res_high_po w=1 l=5
* 5 pF
XC1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF
XC2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF
XC3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
