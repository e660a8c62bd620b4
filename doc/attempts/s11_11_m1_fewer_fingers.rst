S11 attempt 11: M1 at 72 and 64 fingers
=======================================

Change: M1 cut from 80 fingers to 72 and 64, for less gate capacitance at rfin.
Judged on: sp bench at ss_highv_hot, tt_lowv_hot, ss_cold and ff_hot on the extracted netlists of commit
dd395cc with M1's finger devices removed by a scratch script, as in attempt 9.
Result: 72 fingers give S11 -5.644 dB at ss_highv_hot and -6.157 dB at tt_lowv_hot, with S21 at ff_hot
10.248 dB (12.076 dB at 2.4 GHz); 64 fingers give -5.705 and -6.301 dB, with S21 at ff_hot 9.983 dB
(11.755 dB at 2.4 GHz). gm1 falls with the width, so the input resistance rises as the capacitance falls.
Outcome: dropped. Neither meets -6 dB at ss_highv_hot, and both lose more than 0.1 dB of the listed S21 at
ff_hot.
