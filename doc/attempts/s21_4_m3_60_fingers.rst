S21 attempt 4: M3 at 60 fingers
===============================

Change: M3 at 60 fingers.
Judged on: S21 at ff_hot and S11 at tt. The record names no bench.
State: corner closure. The record names no commit.
Result: 0.5 dB more S21 at ff_hot, but S11 at tt rose to -5.6 dB.
Outcome: dropped, because S11 then missed at tt.
