S11 attempt 9: CC cut to three or two units
===========================================

Change: stage 2's input coupling CC cut from four 30 um units to three or two, with its bottom-plate
capacitance at s2_in (77 fF) scaled alike, so that s1_out carries less at the top of the band.
Judged on: sp bench at ss_highv_hot, tt_lowv_hot, ss_cold, ss_hot, ff_hot and tt, on the extracted core of
commit dd395cc (the netlists that `signoff sim signoff/lna.toml sp --corner CORNER` wrote), edited by a
scratch script and rerun in ngspice with signoff's start-up file. The unedited netlists give CI's figures
(-5.5249 dB at ss_highv_hot, -5.9612 dB at tt_lowv_hot, S21 10.442 dB at ff_hot).
Result: three units give S11 -5.715 dB at ss_highv_hot, -6.142 dB at tt_lowv_hot and -6.087 dB at ss_cold,
with S21 at ff_hot 10.409 dB (12.231 dB at 2.4 GHz against 12.337 dB). Two units give -5.953, -6.374 and
-6.333 dB, but S21 at ff_hot falls to 10.276 dB and to 12.006 dB at 2.4 GHz, because CC and M3's gate form a
divider and CC's series reactance grows.
Outcome: dropped. Neither meets -6 dB at ss_highv_hot, and two units cost the listed S21 miss at ff_hot
0.17 dB and the transient gain there, which has 0.30 dB of margin, about as much.
