Bypass S21 attempt 5: as drawn, extracted
==========================================

Change: S1 cut to 28 um so that it stays within the 30 fF budget at rfin, the line drawn on met5 across the
core to S2 at the right edge, first 3 um and then 1.6 um wide.
Judged on: bypass bench, tt and ff_hot, extracted core.
State: working tree after commit 9ad5fe1.
Result: -6.96 dB at tt with the 3 um line, -6.82 dB with the 1.6 um line; -7.35 dB at ff_hot with the 3 um
line. The extraction adds 127 fF of CIN's bottom plate at rfin, 144 fF of COUT's at rfout and about 0.2 pF
on the line, none of which the schematic has.
Outcome: kept, unmet.
