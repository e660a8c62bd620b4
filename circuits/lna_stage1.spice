.subckt lna_stage1 rfin s1_out lm_a lm_b vg2 vdd vss en

* input coupling
* 9 pF in six 30 by 25 um units, bottom plates on rfin. The bottom plate loads rfin, so a larger
* CIN costs S11 at the slow, hot corners, and a smaller one lifts NF at 0.7 GHz over 4.5 dB at
* ff_lowv_cold.
XCIN_1 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCIN_2 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCIN_3 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCIN_4 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCIN_5 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCIN_6 g1 rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=25

* common-source device
* 80 fingers of 5 um; 100 fingers gave the same noise figure and 0.6 dB less S11 margin
XM1 lm_a g1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* common-gate device and its gate decoupling
* 60 fingers: M1 keeps 0.11 V over VDSAT at ff_cold, where the supply sets 12.5 mA, and s1_out
* carries less drain capacitance than with 80
XM2 s1_out g2 lm_b vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98
* 1.9 kohm
XRG2 vg2 g2 vss sky130_fd_pr__res_high_po_0p35 l=1
* 5.5 pF at M2's gate
XCG2_1 g2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG2_2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG2_3 g2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* supply header
* 3000 um in six units, about 1.1 ohm: 10 mV at 8.9 mA. 20 um fingers, as a DC switch needs no
* short ones: the extracted netlist, simulated finger by finger, holds 150 of them, not 600.
XH1_1 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
XH1_2 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
XH1_3 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
XH1_4 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
XH1_5 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54
XH1_6 top1 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=25 ad=75.4 as=75.4 pd=527.54 ps=527.54

* load
* 104 ohm in four strips, 8.9 mA at tt
XRD1_1 top1 s1_out vss sky130_fd_pr__res_high_po_5p73 l=6.2
XRD1_2 top1 s1_out vss sky130_fd_pr__res_high_po_5p73 l=6.2
XRD1_3 top1 s1_out vss sky130_fd_pr__res_high_po_5p73 l=6.2
XRD1_4 top1 s1_out vss sky130_fd_pr__res_high_po_5p73 l=6.2

* shunt feedback, DC-coupled
* The feedback has no DC block, so it stays resistive down to DC and K of the stage alone holds
* above 1.3 from 10 MHz up. M1's gate sits at s1_out's DC level, so stage 1 sets its own
* current, (vdd - VGS1)/RD1, and needs no gate bias.
* 214 ohm, sets the input match with gm1 and the load; more lifts S11 over -6 dB at the slow,
* hot corners, less takes S21 at ff_hot down
XRF1 s1_out g1 sky130_fd_pr__res_generic_po w=2 l=8.64

* power-down
* Long devices slow the header's gate to tens of ns: with a fast edge M1's gate jumped within a
* nanosecond and kicked rfin through CIN.
XIP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds M1's gate at vss with the header open; 1 um long, so that it does not short the gate at RF
XHOLD g1 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_stage1
