S21 attempt 5: M3 at a longer channel
=====================================

Change: M3 at l = 0.2 um and at l = 0.25 um.
Judged on: S21 at tt and at ff_hot. The record names no bench.
State: corner closure. The record names no commit.
Result: 1.3 and 2.6 dB lost at tt, and at most 0.1 dB gained at ff_hot.
Outcome: dropped, because the loss at tt far outweighed the gain at ff_hot.
