S11 attempt 2: DC-coupled feedback with M2 at 80 fingers
========================================================

Change: RSH removed and stage 1's feedback DC-coupled, M2 at 80 fingers.
Judged on: sp bench, every corner, schematic with its wire-load estimates.
State: corner closure, before commit 84b061e. The record names no commit. The netlist of commit 5bb113a is of
this kind (DC-coupled feedback, M2 at 80 fingers).
Result: -4.06 dB at ss_hot.
Outcome: the DC-coupled feedback stayed, because stage 1 needs it for K, and M2 went to 60 fingers (attempt
4).
