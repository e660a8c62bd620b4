S11 attempt 4: M2 at 60 fingers and 0.6 mA more in stage 1
==========================================================

Change: M2 at 60 fingers, which puts less capacitance on s1_out, and 0.6 mA more in stage 1.
Judged on: sp bench, every corner, schematic with its wire-load estimates.
State: commit 84b061e made this change (M2 at 60 fingers, 8.9 mA). The record names no commit for the run.
Result: -4.64 dB at ss_hot. ss_cold moved from -5.38 to -6.09 dB.
Outcome: kept, because it improved ss_hot and met the limit at ss_cold on the schematic.
