NF attempt 2: M1 doubled to 80 fingers
======================================

Change: M1 at 80 fingers and 7 mA (gm1 84 mS), RD1 76 ohm, RF1 240 ohm.
Judged on: stage 1 alone at tt, and the whole amplifier on the noise bench at tt.
State: second pass, as in the netlist of commit 8f7669c. The record names no commit for the runs and no bench
for the stage-alone figures.
Result: stage 1 alone 3.76 to 4.35 dB with LM shorted and up to 4.70 dB with LM as built. The whole amplifier
read 6.1 dB at 4.2 GHz.
Outcome: M1 at 80 fingers was kept and the rest of stage 1 reworked (attempt 3), because the whole amplifier
read 6.1 dB against 4.5 dB.
