S21 attempt 1: the first design
===============================

Change: none, the first design (constant-gm bias, RSH).
Judged on: S21 at ff_hot, schematic with its wire-load estimates. The record names no bench.
State: first design, before commit 5bb113a removed RSH. The record names no commit.
Result: 9.06 dB at ff_hot against 12 dB.
Outcome: dropped in the corner closure, which DC-coupled stage 1's feedback (attempt 2).
