LM benefit attempt 1: LM from the formula, undamped
===================================================

Change: LM sized by the formula with nothing across it.
Judged on: stage-1 harness, tt.
State: first cut, before a damping resistor was placed across LM. The record names no commit, and every
committed netlist from commit b6fa6e6 on has a resistor across LM.
Result: the current handed from M1 to M2 lagged by 90 degrees at 4.2 GHz, S11 of stage 1 reached +1.3 dB and K
fell to 0.1 near 3.2 GHz (harness). No noise figure is recorded.
Outcome: dropped, because the RF1 loop turned regenerative. From here on a res_generic_po across lm_a and lm_b
in lna_core damps LM.
