S21 attempt 2: DC-coupled stage 1 with M2 at 80 fingers
=======================================================

Change: RSH removed and stage 1's feedback DC-coupled, M2 at 80 fingers.
Judged on: S21 at ff_hot, schematic with its wire-load estimates. The record names no bench.
State: corner closure, before commit 84b061e. The record names no commit. The netlist of commit 5bb113a is of
this kind (DC-coupled feedback, M2 at 80 fingers).
Result: 10.83 dB at ff_hot against 12 dB.
Outcome: the DC-coupled feedback stayed, and M2 went to 60 fingers (attempt 6).
