S11 attempt 1: the first design with RSH
========================================

Change: none, the first design (constant-gm bias, RSH).
Judged on: sp bench, every corner, schematic with its wire-load estimates.
State: first design, before commit 5bb113a removed RSH. The failure notes name no commit. The sign-off runs on
commits 2a9ab2b and 61831b1 printed -4.415 and -4.4156 dB at ss_hot (README tables of commits 3147b1f and
f5cfdb8).
Result: -6.14 dB at tt, -4.41 dB at ss_hot and -5.14 dB at ss_cold, and -4.42 dB at ss_hot in the later list
of attempts. res_generic_po reads 23 % high at the slow corners, which raises RF1 and Rin, and the slow
devices lower gm1.
Outcome: dropped in the corner closure, which removed RSH and DC-coupled the feedback (attempt 2).
