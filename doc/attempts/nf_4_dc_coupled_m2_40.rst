NF attempt 4: DC-coupled feedback with M2 at 40 fingers
=======================================================

Change: RSH and the feedback DC block removed (RF1 from s1_out straight to M1's gate), M1 at 80 and M2 at 40
fingers, RD1 125 ohm, RF1 230 ohm, 7.6 mA.
Judged on: noise bench, whole amplifier, tt and ss_hot.
State: corner closure, before commit 84b061e. The record names no commit.
Result: 4.35, 4.30 and 4.96 dB at 0.7, 2 and 4.2 GHz at tt, and 5.13, 5.22 and 6.19 dB at ss_hot, where the
shares of F - 1 at 4.2 GHz were M1 1.85 and RF1 0.42. S11 read -7.7 dB at tt and -4.5 dB at ss_hot.
Outcome: dropped, because the figure at 4.2 GHz missed at both tt and ss_hot, with M1 the largest share.
