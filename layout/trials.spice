* one-device trial cells
.subckt trial_nfet d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
.ends
.subckt trial_pfet d g s b
X1 d g s b sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends
.subckt trial_r0p35 r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_high_po_0p35 l=1.16
.ends
.subckt trial_r0p69 r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_high_po_0p69 l=14.31
.ends
.subckt trial_r1p41 r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_high_po_1p41 l=7.55
.ends
.subckt trial_rgen r0 r1 b
X1 r0 r1 sky130_fd_pr__res_generic_po w=2 l=9.3
.ends
.subckt trial_mim c0 c1
X1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=24.91 l=24.91
.ends
