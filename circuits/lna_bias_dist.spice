.subckt lna_bias_dist iref1 iref2 iref3 vg1 vg2 vg3 vdd vss

* M1 replica under an M2 copy
XM1R_1 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M1, 0.15 mA each
XM1R_2 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M1, 0.15 mA each
XRLM m1d m2s sky130_fd_pr__res_generic_po w=1 l=12.9  $ 660 ohm, 20 x LM's 33 ohm
XM2R_1 iref1 vg2 m2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M2
XM2R_2 iref1 vg2 m2s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M2
* The divider lifts the stack top 0.3 V above VGS1, near M2's drain, so XM2R copies M2's VDS.
XRG1 iref1 g1 vss sky130_fd_pr__res_high_po w=0.69 l=40  $ 19 kohm
XRB1 g1 vss vss sky130_fd_pr__res_high_po w=0.69 l=120  $ 57 kohm, 15 uA

* cascode gate
XM2G iref2 iref2 s2g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:40 of M2, its source level
XRL2 s2g p2g sky130_fd_pr__res_generic_po w=1 l=25.9  $ 1.32 kohm, 40 x LM's 33 ohm
XRD2 p2g vss sky130_fd_pr__res_generic_po w=1 l=52  $ 2.66 kohm, VDS1 near 0.33 V

* M3 replica held at M3's drain
XM3R_1 d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M3, 0.25 mA each
XM3R_2 d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:20 of M3, 0.25 mA each
* The cascode's gate sits on vdd, so d3 follows vdd as M3's drain does.
XMC3_1 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ VGS near 1 V at 25 uA/um
XMC3_2 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ VGS near 1 V at 25 uA/um
XMC3_3 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ VGS near 1 V at 25 uA/um
XMC3_4 iref3 vdd d3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ VGS near 1 V at 25 uA/um
XRG3 iref3 g3 vss sky130_fd_pr__res_high_po w=0.69 l=30  $ 15 kohm, room for XMC3
XRB3 g3 vss vss sky130_fd_pr__res_high_po w=0.69 l=100  $ 48 kohm, 19 uA

* gate feeds and decoupling
XRF1 g1 vg1 vss sky130_fd_pr__res_high_po w=1 l=28  $ 9.5 kohm, 47 ns with XC1
XRF2 iref2 vg2 vss sky130_fd_pr__res_high_po w=1 l=28  $ 9.5 kohm, 47 ns with XC2
XRF3 g3 vg3 vss sky130_fd_pr__res_high_po w=1 l=28  $ 9.5 kohm, 47 ns with XC3
XC1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
XC2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
XC3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
.ends
