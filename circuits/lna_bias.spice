.subckt lna_bias iref2 iref3 vdd vss en

* beta multiplier, K = 8
* 50 uA; 2 um long against DIBL and mismatch, the pair's area sets much of the spread
XNA vn vn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* K = 8, eight copies of XNA
XNB_1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_3 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_4 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_5 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_6 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_7 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XNB_8 vp vn ns vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* 2.0 kohm, gm of XNA; res_high_po spreads less over the corners than res_generic_po
XRS ns vss vss sky130_fd_pr__res_high_po_1p41 l=7.6
* two 25 uA units; this unit is used in every mirror, 2 um long for matching
XPA_1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPA_2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* diode, two units
XPB_1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPB_2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* start-up
* weak pull-up, off while en is low
XSP su en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outruns XSP once vn is up
XSN su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls vp down while the core is off
XST vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGS/R generator
* XNV carries XPC's current less VGS/XRV. iref3 is three units less one copy
* of XNV, which leaves VGS/XRV alone: 50 uA at tt, with no constant-gm part.
* three units
XPC_1 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPC_2 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XPC_3 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* long channel, matched to its copies at their higher VDS
XNV va va vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 14.2 kohm
XRV va vss vss sky130_fd_pr__res_high_po_0p35 l=13.3

* outputs
* cascode gate, 75 uA of constant gm
XO2_1 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XO2_2 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XO2_3 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* stage-2 drop reference
XO3_1 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XO3_2 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XO3_3 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* copies of XNV
XNM iref3 va vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* power-down
* en low lifts vp to vdd, holds vn and the start-up at vss; en rising starts the core through the
* start-up, as the supply ramp does
XIP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 en_on en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 en_on en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFP vp en_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFN vn en_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFS su en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
