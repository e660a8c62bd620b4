Bypass S21 attempt 2: stage-2 header of 300 um
===============================================

Change: stage-2 header cut to 300 um (11 ohm), its 1:20 copy to 15 um, and both replica strings hung from
the copy so that stage 2 keeps its current.
Judged on: bypass bench, tt, ss_hot, ss_cold, ff_cold and ff_hot, schematic.
State: the circuits of commit 9ad5fe1 with the later mute and driver changes of doc/failures.rst.
Result: -4.38 dB at tt, -4.91 dB at ss_hot, -4.07 dB at ss_cold, -3.73 dB at ff_cold, -5.03 dB at ff_hot, each
at 4.2 GHz. M1's gate (0.31 pF, held at vss) costs 0.5 dB at 4.2 GHz and RF1 into s1_out 0.9 dB.
Outcome: kept; met at ff_cold alone.
