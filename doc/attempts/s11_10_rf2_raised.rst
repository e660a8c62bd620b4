S11 attempt 10: RF2 raised
==========================

Change: both halves of RF2 lengthened by 10 and 25 %, so that stage 2 loads s1_out less and stage 1's gain,
which sets its input resistance, stays higher at the top of the band.
Judged on: sp bench at ss_highv_hot, tt_lowv_hot, ss_cold and ff_hot, and stages at ff_highrc_cold, on the
extracted netlists of commit dd395cc edited by a scratch script, as in attempt 9.
Result: S11 barely moves and in the wrong direction: -5.514 and -5.502 dB at ss_highv_hot, -5.954 and
-5.946 dB at tt_lowv_hot. S21 at ff_hot rises to 10.516 and 10.594 dB. Used with CIN at 9 pF to buy back the
S21 of a lower RF1 (attempt 13), RF2 at +15 % with RF1 at 214 ohm and at +25 % with RF1 at 210 ohm takes K of
stage 2 alone at ff_highrc_cold from 1.094 to 1.007 and 0.960, near 5 GHz.
Outcome: dropped. It does not move S11, and the gain it gives costs stage 2's stability.
