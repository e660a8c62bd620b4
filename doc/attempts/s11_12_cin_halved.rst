S11 attempt 12: CIN at 7.3 pF, with RF1 cut
===========================================

Change: CIN cut from eight 30 um units (14.6 pF) to four, and to three, which takes its bottom plate at rfin
(127 fF) down alike; alone, and with RF1 at 217 and 214 ohm.
Judged on: sp bench at ss_highv_hot, tt_lowv_hot, ss_cold, ss_hot, ff_hot and tt, and noise at tt, ff_hot,
ff_lowv_cold, ss_cold and ss_highv_hot, on the extracted netlists of commit dd395cc edited by a scratch
script, as in attempt 9. The noise runs were read by measure/nfpost.tcl as the noise bench reads them.
Result: four units alone give S11 -5.785 dB at ss_highv_hot, -6.219 dB at tt_lowv_hot and -6.173 dB at
ss_cold, S21 at ff_hot 10.509 dB, and S11 at 0.7 GHz no worse than -9.8 dB. With RF1 at 214 ohm,
ss_highv_hot reads -6.108 dB. But the series reactance of the smaller CIN lifts the noise figure at 0.7 GHz:
at ff_lowv_cold, where nf_met_corners holds 4.5 dB, it reads 4.449 dB with four units alone, 4.529 and
4.557 dB with RF1 at 217 and 214 ohm, and 4.789 and 4.818 dB with three units and RF1 at 217 and 214
ohm.
Outcome: dropped, because it loses the noise figure at a cold corner where the row is met.
