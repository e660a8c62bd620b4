LNA Verilog-A model in bypass between 50 ohm ports: two-port sweep and noise at 50 ohm
* benches/model.tcl adds the corner's temperature below the title, for the network's thermal noise
.options sparse
.include lna_model.spice

Vin drive 0 dc 0 ac 1
Rsrc drive in 50 noisy=0
Ndut in out 0 lna_fit bypass=1
Rload out back 50 noisy=0
Vout back 0 dc 0 ac 0

.control
pre_osdi lna.osdi
set num_threads=1
noise v(out) vin lin 36 0.7e9 4.2e9
setplot noise1
wrdata bypass_noise.txt inoise_spectrum

* two-port, 0.7 to 4.2 GHz in 0.1 GHz steps
ac lin 36 0.7e9 4.2e9
wrdata bypass_forward.txt v(in) v(out)
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 36 0.7e9 4.2e9
wrdata bypass_reverse.txt v(in) v(out)
.endc
.end
