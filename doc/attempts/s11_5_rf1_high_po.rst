S11 attempt 5: RF1 on res_high_po
=================================

Change: RF1 moved to res_high_po, whose resistance rises less at the slow corners.
Judged on: sp bench, every corner.
State: corner closure, after attempt 4. The record names no commit.
Result: ss_cold fell back to -5.75 dB, because the resistor's body capacitance loads M1's gate.
Outcome: dropped, and RF1 stays on res_generic_po.
