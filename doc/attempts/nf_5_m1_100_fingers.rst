NF attempt 5: M1 at 100 fingers and 8.6 mA
==========================================

Change: M1 at 100 fingers and 8.6 mA, RF1 264 ohm, with the DC-coupled feedback of attempt 4.
Judged on: noise bench, whole amplifier, tt and ss_hot.
State: corner closure, before commit 84b061e. The record names no commit.
Result: 3.72, 3.77 and 4.65 dB at 0.7, 2 and 4.2 GHz at tt, and 4.44, 4.64 and 5.87 dB at ss_hot. S11 rose to
-5.8 dB at tt and -3.5 dB at ss_hot.
Outcome: dropped, because S11 then missed -6 dB even at tt.
