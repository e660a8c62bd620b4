Bypass S21 attempt 4: stage-2 header of 200 um
===============================================

Change: stage-2 header cut to 200 um, its copy to 10 um.
Judged on: bypass and sp benches, tt, ss_hot and ff_hot, schematic.
State: working tree after commit 9ad5fe1.
Result: bypass S21 -4.20 dB at tt, -4.69 dB at ss_hot, -4.81 dB at ff_hot; in high gain S21 at 2.4 GHz at
ff_hot fell from 12.78 to 12.52 dB, where the function row (transient gain at 2.4 GHz, at least 12 dB) had
0.5 dB of margin on the extracted core.
Outcome: dropped.
