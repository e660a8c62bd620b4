LM benefit attempt 6: undamped after the corner closure
=======================================================

Change: the 1.5 ohm damping taken out, LM at 6.67 nH from the formula.
Judged on: a scratch copy of the schematic at tt, NF at 4.2 GHz, alpha and K of stage 1.
State: scratch copy of the schematic on commit 84b061e (doc/noise.rst).
Result: NF 7.35 dB at 4.2 GHz, alpha 0.49 at -97 degrees at 4.2 GHz, and K of stage 1 0.63 at 2.7 GHz.
Outcome: dropped, because undamped the lagging current turns the RF1 loop regenerative and stage 1 is
potentially unstable near 2.7 GHz.
