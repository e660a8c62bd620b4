S21 attempt 7: as built, on the extracted core
==============================================

Change: the design of attempt 6 drawn and extracted, with RF1 at 223 ohm (0.2 dB of S21 at ff_hot on the
extracted scratch copies) and LM at 6.81 nH (commit 9920fcd).
Judged on: sp bench of signoff/lna.toml, every corner, extracted core.
State: sign-off run on commit e67e79e.
Result: 10.86 dB at ff_hot against 12 dB, and 17.548 dB at the best corner. The fixed-seed mismatch run at tt
reads 15.678 dB at worst, and the transient gain at 2.4 GHz 12.522 dB at ff_hot, both met.
Outcome: kept, and the row stays in signoff/pending with the stage-2 feedback fault, which cannot be judged
while the clean design misses at ff_hot.
