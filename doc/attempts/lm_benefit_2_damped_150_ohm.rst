LM benefit attempt 2: 150 ohm across LM
=======================================

Change: 150 ohm across LM, which held alpha within 45 degrees.
Judged on: stage-1 harness, tt, NF at 4.2 GHz against LM shorted.
State: first cut. The record names no commit.
Result: NF at 4.2 GHz 0.66 dB worse than with LM shorted (harness).
Outcome: dropped, because the inductor cost noise rather than saving it.
