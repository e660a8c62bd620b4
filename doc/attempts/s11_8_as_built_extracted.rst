S11 attempt 8: as built, on the extracted core
==============================================

Change: none, the design as built (DC-coupled stage 1, M2 at 60 fingers, RF1 223 ohm).
Judged on: sp bench of signoff/lna.toml, every corner, extracted core.
State: sign-off run on commit e67e79e.
Result: -4.75 dB at ss_hot (-4.7473) against -6 dB, and -11.166 dB at the best corner. The fixed-seed mismatch
run at tt reads -7.4168 dB at worst (sample 23) and meets the limit.
Outcome: kept, and the row stays in signoff/pending. At 1.62 V stage 1's DC-coupled loop runs at 6.4 mA and
the input resistance climbs above 100 ohm at the top of the band.
