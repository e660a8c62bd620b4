S11 attempt 7: RF1 at 223 ohm on the extracted core
===================================================

Change: RF1 lowered from 235 to 223 ohm.
Judged on: sp and noise benches on scratch copies of the extracted core, S11 at ss_cold, NF at tt and S21 at
ff_hot.
State: scratch copies before commit 9920fcd, which set RF1 to 223 ohm.
Result: -6.27 dB at ss_cold, for 0.08 dB of NF at tt and 0.2 dB of S21 at ff_hot.
Outcome: kept, so S11 misses at ss_hot alone.
