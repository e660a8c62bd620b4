LM benefit attempt 4: damping swept from 3 to 500 ohm
=====================================================

Change: in the whole amplifier with M2 at 40 fingers, the resistor across LM swept from 3 to 500 ohm.
Judged on: the whole amplifier, NF against LM shorted. The record names no bench or corner for the sweep.
State: third pass of stage 1, with M2 at 40 fingers as in commit ea12e9f. The record names no commit for the
sweep.
Result: every damping made NF worse than with LM shorted, by 0.12 dB at 3 ohm and 1.9 dB at 50 ohm.
Outcome: dropped. With M2's source near 1/gm2 the formula puts the current transfer at 4 GHz near -C2/C1, an
inversion rather than a peak.
