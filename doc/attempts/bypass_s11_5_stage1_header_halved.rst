Bypass S11 attempt 5: stage-1 header halved
===========================================

Change: every second of the stage-1 header's 150 extracted fingers removed (1500 um), which halves the
capacitance that ends RD1 at vdd in bypass.
Judged on: bypass bench, tt, on the extracted core of commit 5cec658 (the netlist that `signoff sim
signoff/lna.toml bypass --corner tt` wrote), edited by a scratch script and rerun in ngspice by hand; band edges
0.7 and 4.2 GHz.
Result: bypass S11 -6.72 dB at 4.2 GHz, as drawn; bypass S21 -6.79 dB against -6.78 dB.
Outcome: dropped. The path through RF1 and RD1 is not what loads rfin.
