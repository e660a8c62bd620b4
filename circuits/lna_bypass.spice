.subckt lna_bypass rfin rfout byp byp_n vss

* series switch at rfin
* 28 um, near 29 ohm at 1.8 V of gate drive. With its wiring it is most of the 30 fF that rfin can
* take before S11 at ss_cold passes -6 dB: drawn at 40 um it added 35 fF. The drain takes the inner
* stripes.
XS1 rfin gs1 line vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
* 20 kohm, the gate follows the channel at RF
XRGS1 byp gs1 vss sky130_fd_pr__res_high_po_0p35 l=17.5

* series switch at rfout
* 80 um, near 10 ohm. Twice as wide gains 0.15 dB in bypass and costs 0.23 dB of S21 at 4.2 GHz in
* high gain (ss_hot).
XS2 rfout gs2 line vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XRGS2 byp gs2 vss sky130_fd_pr__res_high_po_0p35 l=17.5

* shunt switch at the middle of the line
* grounds the line in high gain, so rfin and rfout meet only through two off switches in series
XS3 line gs3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRGS3 byp_n gs3 vss sky130_fd_pr__res_high_po_0p35 l=17.5

* line bleed
* 20 kohm keeps the channels at 0 V when both ports are AC coupled outside
XRB line vss vss sky130_fd_pr__res_high_po_0p35 l=17.5

.ends lna_bypass
