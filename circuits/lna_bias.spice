.subckt lna_bias iref1 iref2 iref3 vdd vss

* beta multiplier, K = 4
* With l=0.15 the pair's currents follow VDS, so XRA lowers XNA's drain toward XNB's.
* A much longer XRA lets both nfets drop into triode, a second and high-current state.
XRA vn na sky130_fd_pr__res_generic_po w=1 l=80  $ 4.1 kohm, 0.3 V at 75 uA
XNA na vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 75 uA, M1's 30 uA/um and l
XNB_1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one of four XNA copies
XNB_2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one of four XNA copies
XNB_3 vp vn ns vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one of four XNA copies
XNB_4 vp vn ns vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one of four XNA copies
XRS ns vss sky130_fd_pr__res_generic_po w=1 l=26.8  $ 1.37 kohm for 75 uA, RD1's poly
XPA_1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um
XPA_2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um
XPA_3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um
XPB_1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um
XPB_2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um
XPB_3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit, 1.2 uA/um

* start-up
* XST pulls vp to vss, not to vn: tied to vn it held a stuck state at ss_cold.
XSP su vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak pull-up, about 1 uA
XSN su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outruns XSP once vn is up
XST vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small kick, off in operation

* constant-gm outputs
XO1_1 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_2 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_3 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_4 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_5 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_6 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_7 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_8 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_9 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_10 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_11 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_12 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO1_13 iref1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M1 replica 0.3 mA, shift 15 uA
XO2_1 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO2_2 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO2_3 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO2_4 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO2_5 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO2_6 iref2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode gate 0.15 mA
XO3_1 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_2 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_3 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_4 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_5 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_6 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_7 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_8 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_9 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_10 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_11 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_12 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_13 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_14 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_15 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_16 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_17 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_18 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_19 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_20 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_21 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_22 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_23 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_24 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_25 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_26 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_27 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_28 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share
XO3_29 iref3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M3 replica, less the XNM share

* VGS/R share of iref3
* XNM takes XPC's current less VGS/R out of iref3. That difference rises steeply with
* temperature: iref3 comes out as 7 constant-gm units plus 11 x VGS/R, nearly flat.
XPC_1 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit
XPC_2 va vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 25 uA unit
XNV va va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ long channel against XNM's higher VDS
XRV va vss vss sky130_fd_pr__res_high_po w=1 l=60  $ 19.9 kohm, 35 uA of VGS/R
XNM_1 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_2 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_3 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_4 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_5 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_6 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_7 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_8 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_9 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_10 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
XNM_11 iref3 va vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ copy of XNV
.ends
