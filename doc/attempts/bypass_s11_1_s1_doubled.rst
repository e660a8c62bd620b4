Bypass S11 attempt 1: S1 doubled
================================

Change: each of S1's eight extracted fingers repeated, so S1 stands at 56 um with its drawn parasitics twice.
Judged on: bypass bench, tt, on the extracted core of commit 5cec658 (the netlist that `signoff sim
signoff/lna.toml bypass --corner tt` wrote), edited by a scratch script and rerun in ngspice by hand; band edges
0.7 and 4.2 GHz.
Result: bypass S11 -6.02 dB at 4.2 GHz against -6.72 dB as drawn; bypass S21 -5.73 dB against -6.78 dB, and
-3.05 dB against -4.03 dB at 0.7 GHz.
Outcome: dropped. S1's channel resistance is much of the loss, but its capacitance costs the match, and at rfin
it would also break the 30 fF budget of R28.
