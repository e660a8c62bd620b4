.subckt lna_bias_dist iref2 iref3 vg2 vg3 vdd vss en

* cascode gate
* one 5 um unit at 75 uA; with XRL2 it sets vg2, and so M1's VDS
XM2G iref2 iref2 s2g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5.2 kohm, M1's VDS near 0.3 V at tt. The constant-gm current holds M1's VDS near 0.2 V at
* ss_cold, where more of it drops stage 1's K below 1 at 10 to 100 MHz. On res_high_po it
* grows less than on res_generic_po at low resistance, which leaves M2 its headroom when hot.
XRL2 s2g vss vss sky130_fd_pr__res_high_po_0p69 l=10.3

* M3 replica
* 1:20 of M3, one 5 um finger per 20 fingers of M3, drawn as one device because the models
* shift a lone finger 1.6 to 2.8 % against a multi-finger device at the slow and fast corners
XM3R d3 g3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 1:20 copy of stage 2's header, one of its 15 um fingers. Both strings hang from it, so its drop
* leaves the loop's reference alone, as the header's drop leaves RD2's.
XH3 top3 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 20 x RD2 (1.93 kohm), so d3 sits where M3's drain does
XRR3_1 top3 rr3_1 sky130_fd_pr__res_generic_po w=2 l=15.6
XRR3_2 rr3_1 rr3_2 sky130_fd_pr__res_generic_po w=2 l=15.6
XRR3_3 rr3_2 rr3_3 sky130_fd_pr__res_generic_po w=2 l=15.6
XRR3_4 rr3_3 t3 sky130_fd_pr__res_generic_po w=2 l=15.6
XRR3_5 t3 d3 sky130_fd_pr__res_generic_po w=2 l=15.6

* stage-2 drop reference
* 33 kohm at 25 uA; its length sets stage 2's current
XND3_1 iref3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XND3_2 iref3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XND3_3 iref3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XND3_4 iref3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNS3_1 q3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNS3_2 q3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRQ3_1 top3 rq3_1 vss sky130_fd_pr__res_high_po_0p69 l=13.0
XRQ3_2 rq3_1 rq3_2 vss sky130_fd_pr__res_high_po_0p69 l=13.0
XRQ3_3 rq3_2 rq3_3 vss sky130_fd_pr__res_high_po_0p69 l=13.0
XRQ3_4 rq3_3 u3 vss sky130_fd_pr__res_high_po_0p69 l=13.0
XRQ3_5 u3 q3 vss sky130_fd_pr__res_high_po_0p69 l=13.0

* stage-2 loop amplifier
* 10 by 1 um pair against offset; 50 uA tail so that the output slews the gate line in time
XA3_T p3 t3 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XA3_U g3 u3 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNT3_1 s3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNT3_2 s3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNT3_3 s3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNT3_4 s3 iref3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* the mirror's supply opens while en is low: with the core off the pair's gates sit at vdd and
* would pass the mirror's current through the pair into the hold-off
XL3_S top_l3 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL3_D p3 p3 top_l3 vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XL3_O g3 p3 top_l3 vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XCP3_1 g3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3_2 g3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* hold stage 2 off while the core is off
* Without the core's current the pair's gates sit at vdd and charge g3 through the pair, so a
* stuck core would still run stage 2. iref2 is near 1.2 V whenever the core runs.
* 152 kohm pull-up, 12 uA while the core runs
XRZ_1 vdd rz_1 vss sky130_fd_pr__res_high_po_0p35 l=50
XRZ_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po_0p35 l=50
XRZ_3 rz_2 off vss sky130_fd_pr__res_high_po_0p35 l=50
* inverter
XZ off iref2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down
XPD3 g3 off vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate feeds and decoupling
* 2 kohm, small beside the stages' own feeds so the bias side settles first
XFEED2 iref2 vg2 vss sky130_fd_pr__res_high_po_0p69 l=3.28
XFEED3 g3 vg3 vss sky130_fd_pr__res_high_po_0p69 l=3.28
* 5.4 pF a line
XC2_1 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_3 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3_1 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3_2 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3_3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* strings and mirror held at vss while en is low, so that no node floats
XPT3 top3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL3 top_l3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP3 p3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
XIP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
