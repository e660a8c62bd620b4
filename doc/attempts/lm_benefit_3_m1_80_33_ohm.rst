LM benefit attempt 3: M1 at 80 fingers, 33 ohm across LM
========================================================

Change: M1 at 80 fingers and 33 ohm across LM.
Judged on: tt, NF at 4.2 GHz against LM shorted. The record names no bench for this figure, which follows the
harness figure of attempt 2.
State: second pass, as in the netlists of commit 8f7669c (M1 at 80 fingers, 33 ohm across LM). The record
names no commit for the run.
Result: NF 0.35 dB worse than with LM shorted, and S11 2 dB worse.
Outcome: dropped, because the inductor still cost noise and it cost match too.
