NF attempt 1: stage 1 as first drawn
====================================

Change: none yet, the first-cut stage 1 with M1 at 40 fingers of 5 um (200 um) and 6 mA, RF1 230 ohm and RD1
82 ohm.
Judged on: stage-1 harness, tt, stage 1 alone.
State: first cut, the stage-1 netlist of commit b6fa6e6. The harness is not kept in the repository.
Result: 5.0 to 5.3 dB (harness), against a stage-1 budget of 2.9 to 3.8 dB.
Outcome: dropped, because gm1 came out at 55 mS against the planned 75 mS, so M1 was doubled (attempt 2).
