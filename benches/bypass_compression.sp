LNA in bypass: input 1 dB compression at 2.4 GHz, input power staircase from -16 to +18 dBm
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include bypass.inc

.param tone = 2.4e9
.param step = 5n

Vdd vdd 0 {vdd}

* available power in dBm, 2 dB a step, 50 ps edges
Vlevel level 0 pwl(0 -16 4.95n -16 5n -14 9.95n -14 10n -12 14.95n -12 15n -10 19.95n -10 20n -8
+ 24.95n -8 25n -6 29.95n -6 30n -4 34.95n -4 35n -2 39.95n -2 40n 0 44.95n 0 45n 2 49.95n 2 50n 4
+ 54.95n 4 55n 6 59.95n 6 60n 8 64.95n 8 65n 10 69.95n 10 70n 12 74.95n 12 75n 14 79.95n 14 80n 16
+ 84.95n 16 85n 18 89.95n 18)

* source EMF peak sqrt(8 Rs P) into 50 ohm
Bsrc emf 0 V = sqrt(8 * 50 * 1e-3 * pow(10, v(level) / 10)) * sin(2 * 3.14159265 * tone * time)
Rsrc emf in 50
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50

.control
save v(emf) v(out) v(level)
* 8 ps, 52 points a cycle: at tt P1dB reads 10.941 dBm against 10.943 dBm with 3 ps, and all eight corners
* run. With the headers drawn in 5 um fingers a 4 ps limit stopped at the 15 ns level edge.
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
  let pin[k] = -16 + 2 * k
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
