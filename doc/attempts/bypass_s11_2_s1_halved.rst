Bypass S11 attempt 2: S1 halved
===============================

Change: every second of S1's eight extracted fingers removed, so S1 stands at 14 um.
Judged on: bypass bench, tt, on the extracted core of commit 5cec658 (the netlist that `signoff sim
signoff/lna.toml bypass --corner tt` wrote), edited by a scratch script and rerun in ngspice by hand; band edges
0.7 and 4.2 GHz.
Result: bypass S11 -6.76 dB at 4.2 GHz against -6.72 dB as drawn; bypass S21 -8.71 dB against -6.78 dB.
Outcome: dropped. S11 at the top of the band hardly moves, so S1 is not what mismatches rfin there: the powered-
down amplifier and the line are.
