NF attempt 6: M1 and M2 at 80 fingers
=====================================

Change: M1 and M2 both at 80 fingers, RF1 247 ohm, with the DC-coupled feedback of attempt 4.
Judged on: noise bench, whole amplifier, tt and ss_hot.
State: corner closure, before commit 84b061e. The record names no commit.
Result: 4.04, 3.99 and 4.66 dB at 0.7, 2 and 4.2 GHz at tt, 5.91 dB at 4.2 GHz at ss_hot, and S11 -6.7 dB at
tt.
Outcome: dropped for M2 at 60 fingers (attempt 7), which keeps M1's VDS at ff_cold and puts less capacitance
on s1_out.
