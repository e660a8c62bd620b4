Bypass S11 attempt 4: COUT turned over
======================================

Change: the extracted 144 fF from rfout to vss (COUT's bottom plate) moved to M3's drain, as COUT drawn with its
top plate on rfout would put it.
Judged on: bypass bench, tt, on the extracted core of commit 5cec658 (the netlist that `signoff sim
signoff/lna.toml bypass --corner tt` wrote), edited by a scratch script and rerun in ngspice by hand; band edges
0.7 and 4.2 GHz.
Result: bypass S11 -6.72 dB at 4.2 GHz, as drawn; bypass S21 -6.75 dB against -6.78 dB.
Outcome: dropped, for the same reason as attempt 3 at the other port.
