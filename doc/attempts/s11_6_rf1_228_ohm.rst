S11 attempt 6: RF1 at 228 ohm on the extracted core
===================================================

Change: RF1 lowered from 235 to 228 ohm.
Judged on: sp and noise benches on scratch copies of the extracted core, S11 at ss_cold, NF at tt and S21 at
ff_hot.
State: after the layout, before commit 9920fcd. The record names no commit. With RF1 at 235 ohm ss_cold read
-5.85 dB extracted against -6.09 dB on the schematic with its estimates.
Result: -6.10 dB at ss_cold, for 0.05 dB of NF at tt and 0.1 dB of S21 at ff_hot.
Outcome: dropped for 223 ohm (attempt 7), which leaves more margin at ss_cold.
