LNA Verilog-A model between 50 ohm ports: two-port sweep, noise, 2.4 GHz staircase and two tones
.options sparse
.include lna_model.spice

.param tone = 2.4e9
.param tone_low = -40
.param tone_high = -30

* the compression bench's staircase, on the model
Vlevel level 0 pwl(0 -34 4.95n -34 5n -32 9.95n -32 10n -30 14.95n -30 15n -28 19.95n -28
+ 20n -26 24.95n -26 25n -24 29.95n -24 30n -22 34.95n -22 35n -20 39.95n -20 40n -18 44.95n -18
+ 45n -16 49.95n -16 50n -14 54.95n -14 55n -12 59.95n -12 60n -10 64.95n -10 65n -8 69.95n -8
+ 70n -6 74.95n -6 75n -4 79.95n -4 80n -2 84.95n -2 85n 0 89.95n 0)
Bsrc emf 0 V = sqrt(8 * 50 * 1e-3 * pow(10, v(level) / 10)) * sin(2 * 3.14159265 * tone * time)
Vin drive emf dc 0 ac 1
Rsrc drive in 50 noisy=0
Ndut in out 0 lna_fit
Rload out back 50 noisy=0
Vout back 0 dc 0 ac 0

* two tones at 2.4 and 2.41 GHz, each of the available power given, at two levels
Blow emf_low 0 V = sqrt(8 * 50 * 1e-3 * pow(10, tone_low / 10)) * (sin(2 * 3.14159265 * 2.4e9 * time) + sin(2 * 3.14159265 * 2.41e9 * time))
Rlow emf_low in_low 50 noisy=0
Nlow in_low out_low 0 lna_fit
Rload_low out_low 0 50 noisy=0
Bhigh emf_high 0 V = sqrt(8 * 50 * 1e-3 * pow(10, tone_high / 10)) * (sin(2 * 3.14159265 * 2.4e9 * time) + sin(2 * 3.14159265 * 2.41e9 * time))
Rhigh emf_high in_high 50 noisy=0
Nhigh in_high out_high 0 lna_fit
Rload_high out_high 0 50 noisy=0
Vlow level_low 0 {tone_low}
Vhigh level_high 0 {tone_high}

.control
pre_osdi lna.osdi
set num_threads=1
* The noise runs come first, because each earlier analysis shifts the names of the noise plots.
noise v(out) vin lin 36 0.7e9 4.2e9
setplot noise1
wrdata noise_r50.txt inoise_spectrum
alter rsrc = 10
noise v(out) vin lin 36 0.7e9 4.2e9
setplot noise3
wrdata noise_r10.txt inoise_spectrum
alter rsrc = 250
noise v(out) vin lin 36 0.7e9 4.2e9
setplot noise5
wrdata noise_r250.txt inoise_spectrum
alter rsrc = 50

* two-port, 0.5 to 6 GHz in 0.1 GHz steps
ac lin 56 0.5e9 6e9
wrdata forward.txt v(in) v(out)
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 56 0.5e9 6e9
wrdata reverse.txt v(in) v(out)

* 1 ps steps, so that the last 100 ns hold whole cycles of every tone on an even grid
save v(emf) v(out) v(out_low) v(out_high)
tran 1p 110n 0 1p
let w = 2 * 3.14159265 * 2.4e9
let out_sin = v(out) * sin(w * time)
let out_cos = v(out) * cos(w * time)
let emf_sin = v(emf) * sin(w * time)
let emf_cos = v(emf) * cos(w * time)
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
linearize v(out_low) v(out_high)
wrdata tones.txt v(out_low) v(out_high)
echo "tone_low_dbm $&@vlow[dc]" > tone_levels.txt
echo "tone_high_dbm $&@vhigh[dc]" >> tone_levels.txt
setplot new
let pin_dbm = {$tran_plot}.pin
setscale pin_dbm
let gain_db = {$tran_plot}.gain
wrdata steps.txt gain_db
.endc
.end
