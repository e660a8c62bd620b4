NF attempt 8: as built, on the extracted core
=============================================

Change: the design of attempt 7 drawn and extracted, with RF1 lowered to 223 ohm for S11 at ss_cold and LM at
6.81 nH from the extracted capacitances (commit 9920fcd).
Judged on: noise bench of signoff/lna.toml, every corner, extracted core.
State: sign-off run on commit e67e79e for the first two figures below. The ss_hot, ss_cold and ff_cold figures
are those of doc/noise.rst, from the runs on commit 9920fcd.
Result: 6.41 dB at ff_hot (6.4126, the row's worst over the band) and 4.66 dB at 4.2 GHz at tt (4.6565),
against 4.5 dB. At 4.2 GHz ss_hot reads 5.85 dB, ss_cold 4.08 dB and ff_cold 3.85 dB.
Outcome: kept, met at the cold corners only, and the row stays in signoff/pending. M1's share alone at ss_hot
is a noise figure of 3.8 dB on the schematic before the layout adds 0.4 dB, so the rest of the amplifier
cannot be trimmed far enough (doc/noise.rst).
