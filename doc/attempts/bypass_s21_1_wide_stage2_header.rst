Bypass S21 attempt 1: stage-2 header of 1000 um
================================================

Change: first cut of the mode, S1 40 um, S2 80 um, S3 20 um, stage-1 header 3000 um, stage-2 header 1000 um.
Judged on: bypass bench, tt, schematic.
State: working tree before commit 9ad5fe1.
Result: -5.27 dB at 4.2 GHz and -4.25 dB at 2.4 GHz against -4 dB. With stage 1 cut from rfin -4.05 dB, with
stage 2 cut from rfout -3.78 dB, with both cut -2.32 dB (the switches alone).
Outcome: dropped. The header's drain capacitance ends RD2 at AC ground, which alone costs 1.3 dB at 4.2 GHz.
