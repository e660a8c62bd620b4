S21 attempt 3: RF2 at 1.54 kohm
===============================

Change: stage 2's feedback resistor RF2 raised to 1.54 kohm.
Judged on: S21 at ff_hot and K of stage 2 alone. The record names no bench.
State: corner closure. The record names no commit.
Result: 0.17 dB more S21, with K of stage 2 at 1.14.
Outcome: dropped, because 0.17 dB left the row well short of 12 dB.
