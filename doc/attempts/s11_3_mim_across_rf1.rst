S11 attempt 3: a MIM capacitor across RF1
=========================================

Change: a 35 fF or a 77 fF MIM across RF1.
Judged on: sp bench, every corner.
State: corner closure. The record names no commit.
Result: -5.26 and -5.83 dB at ss_hot, at a cost of 0.8 and 1.7 dB of S21 at tt and 0.12 and 0.28 dB of NF.
Outcome: dropped, because neither value reached -6 dB and both cost gain and noise.
