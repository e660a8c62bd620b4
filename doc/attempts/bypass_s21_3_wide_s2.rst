Bypass S21 attempt 3: S2 of 160 um
===================================

Change: S2 doubled to 160 um (near 5 ohm), stage-2 header 300 um.
Judged on: bypass bench, tt, schematic; sp bench, ss_hot, schematic, for the high-gain cost.
State: working tree before commit 9ad5fe1.
Result: bypass S21 at 4.2 GHz 0.15 dB better than with 80 um at tt; in high gain S21 at 4.2 GHz fell from
15.98 to 15.75 dB at ss_hot, 0.23 dB of it from S2's off capacitance at rfout.
Outcome: dropped, because the high-gain mode pays more than the bypass gains.
