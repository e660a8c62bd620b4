Bypass S11 attempt 3: CIN turned over
=====================================

Change: the extracted 127.5 fF from rfin to vss (CIN's bottom plate) moved to M1's gate, as CIN drawn with its
top plate on rfin would put it.
Judged on: bypass bench, tt, on the extracted core of commit 5cec658 (the netlist that `signoff sim
signoff/lna.toml bypass --corner tt` wrote), edited by a scratch script and rerun in ngspice by hand; band edges
0.7 and 4.2 GHz.
Result: bypass S11 -6.78 dB at 4.2 GHz against -6.72 dB as drawn; bypass S21 -6.75 dB against -6.78 dB.
Outcome: dropped. CIN (14.6 pF, under 3 ohm at 4.2 GHz) brings the capacitance at g1 to rfin all the same.
