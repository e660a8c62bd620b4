LM benefit attempt 7: as built, on the extracted core
=====================================================

Change: 1.5 ohm across LM, with LM at 6.81 nH from the extracted capacitances (commit 9920fcd).
Judged on: noise bench of signoff/lna.toml, tt, extracted core, NF at 4.2 GHz with LM shorted less NF as
built.
State: sign-off run on commit e67e79e.
Result: -0.040 dB (-0.0399) against at least 0.1 dB. doc/noise.rst gives 4.66 dB as built and 4.62 dB with LM
shorted, with K of stage 1 at 1.36 either way.
Outcome: kept, and the row stays in signoff/pending. Any damping that holds K above 1 also shorts the
inductor, and with M2's share of F - 1 at 0.06 at tt even a perfect midpoint could save only about 0.1 dB.
