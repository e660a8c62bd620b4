S11 attempt 13: CIN at 9 pF and RF1 at 214 ohm
==============================================

Change: CIN drawn as six units of 30 by 25 um (9 pF, 4500 um2, as five 30 um units), which takes its bottom
plate at rfin from 127 to 84 fF, and RF1 cut from 223 to 214 ohm.
Judged on: first, scratch edits of the extracted netlists of commit dd395cc (five 30 um units), as in
attempt 9; then the change drawn in layout/lna_core.tcl, DRC and LVS clean, and the spec group of
signoff/lna.toml at every corner and crossing (`signoff run signoff/lna.toml --only spec`, working tree after
commit dd395cc).
Result: on the scratch edits RF1 at 217 ohm left -5.988 dB at ss_highv_hot, and 214 ohm gave -6.072 dB. Drawn
and extracted: S11 -6.080 dB at ss_highv_hot, -6.528 dB at tt_lowv_hot and -6.488 dB at ss_cold, and
-4.877 dB at ss_hot against -4.455 dB before. Every row met before is still met. S21 at ff_hot reads
10.370 dB (10.442 dB before), the transient gain there 12.075 dB (12.298 dB), the noise figure at ff_hot
6.563 dB (6.528 dB), at tt 4.749 dB (4.733 dB) and at ff_lowv_cold 4.425 dB (4.356 dB), P1dB at
ff_highrc_cold -20.71 dBm (-20.91 dBm), |delta| 0.99825 at ff_cold (0.99685) at 10 MHz, where CIN and COUT
leave both ports near full reflection. Bypass S11 improves to -6.96 dB worst and bypass S21 to -8.01 dB.
Outcome: kept. S11 is met at both crossings and now misses at ss_hot alone.
