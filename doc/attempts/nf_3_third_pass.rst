NF attempt 3: M2 at 40 fingers, RD1 125 ohm, LM nearly shorted
==============================================================

Change: M2 cut to 40 fingers, RD1 125 ohm, CF1 15 pF, LM nearly shorted, and the stage-2 feedback raised to
1.19 kohm for more stage-1 gain.
Judged on: noise bench, whole amplifier, tt and over the corners.
State: third pass of stage 1, as in the netlist of commit ea12e9f (1.5 ohm across LM, RF2 in two 595 ohm
halves). The failure notes name no commit. The sign-off run on commit 2a9ab2b printed 4.6651 to 6.1605 dB for
row nf (README table of commit 3147b1f).
Result: 4.69 dB at 2 GHz and 5.43 dB at 4.2 GHz at tt, 4.67 to 6.16 dB over the corners. A further 1 mA in
stage 1 gained only 0.2 dB and left 0.039 V of headroom at ss_hot.
Outcome: kept as the first design, without the extra 1 mA, until the corner closure removed RSH, which loaded
s1_out in the band (commit 5bb113a).
