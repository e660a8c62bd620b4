LNA input 1 dB compression at 2.4 GHz, input power staircase from -34 to 0 dBm
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

.param tone = 2.4e9
.param step = 5n

Vdd vdd 0 {vdd}

* available power in dBm, 2 dB a step, 50 ps edges
Vlevel level 0 pwl(0 -34 4.95n -34 5n -32 9.95n -32 10n -30 14.95n -30 15n -28 19.95n -28
+ 20n -26 24.95n -26 25n -24 29.95n -24 30n -22 34.95n -22 35n -20 39.95n -20 40n -18 44.95n -18
+ 45n -16 49.95n -16 50n -14 54.95n -14 55n -12 59.95n -12 60n -10 64.95n -10 65n -8 69.95n -8
+ 70n -6 74.95n -6 75n -4 79.95n -4 80n -2 84.95n -2 85n 0 89.95n 0)

* source EMF peak sqrt(8 Rs P) into 50 ohm
Bsrc emf 0 V = sqrt(8 * 50 * 1e-3 * pow(10, v(level) / 10)) * sin(2 * 3.14159265 * tone * time)
Rsrc emf in 50
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50

.control
save v(emf) v(out) v(level)
* 8 ps, 52 points a cycle: at tt each step's gain agrees with a 4 ps run within 0.003 dB, in 11365
* points against 22795
tran 2p 90n 0 8p
let w = 2 * 3.14159265 * 2.4e9
let out_sin = v(out) * sin(w * time)
let out_cos = v(out) * cos(w * time)
let emf_sin = v(emf) * sin(w * time)
let emf_cos = v(emf) * cos(w * time)

* fundamental over the last eight cycles of each step
let steps = 18
let pin = vector(18)
let gain = vector(18)
let k = 0
while k < steps
  let t2 = (k + 1) * 5e-9
  let t1 = t2 - 8 / 2.4e9
  meas tran os integ out_sin from=$&t1 to=$&t2
  meas tran oc integ out_cos from=$&t1 to=$&t2
  meas tran es integ emf_sin from=$&t1 to=$&t2
  meas tran ec integ emf_cos from=$&t1 to=$&t2
  let pin[k] = -34 + 2 * k
  let gain[k] = 20 * log10(2 * sqrt(os * os + oc * oc) / sqrt(es * es + ec * ec))
  let k = k + 1
end

set tran_plot = $curplot
setplot new
let pin_dbm = {$tran_plot}.pin
setscale pin_dbm
let gain_db = {$tran_plot}.gain
wrdata steps.txt gain_db
.endc
.end
