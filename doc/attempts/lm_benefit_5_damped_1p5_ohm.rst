LM benefit attempt 5: 1.5 ohm across LM
=======================================

Change: the damping lowered to 1.5 ohm, which nearly shorts LM.
Judged on: noise bench, tt, schematic with its wire-load estimates.
State: first design, as in the netlist of commit ea12e9f. The sign-off run on commit 2a9ab2b printed -0.0612
dB for row lm_benefit (README table of commit 3147b1f).
Result: 0.06 dB worse than with LM shorted (noise tt).
Outcome: kept as the least cost, and the row stayed in signoff/pending.
