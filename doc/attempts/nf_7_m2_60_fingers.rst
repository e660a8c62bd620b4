NF attempt 7: M2 at 60 fingers and 8.9 mA
=========================================

Change: M1 at 80 and M2 at 60 fingers, RF1 235 ohm, RD1 104 ohm and 8.9 mA, using the current that the M1
replica branch no longer needs.
Judged on: noise bench, every corner, schematic with its wire-load estimates (before the layout).
State: commit 84b061e.
Result: 4.01 dB at 2 GHz and 4.62 dB at 4.2 GHz at tt, then 5.80 dB at ss_hot, 4.06 dB at ss_cold, 3.82 dB at
ff_cold and 6.32 dB at ff_hot.
Outcome: kept. The row was met at the cold corners and missed at tt by 0.12 dB and at the hot corners by 1.3
to 1.8 dB.
