LNA core in bypass for the model fit: two-port sweep and noise at 50 ohm
* benches/model.tcl adds the corner's header, the extracted core, circuits/lna.spice and benches/bypass.inc below the title
.options sparse

Vdd vdd 0 {vdd}

Vin drive 0 dc 0 ac 1
Rsrc drive in 50 noisy=0
Xdut in out vdd 0 en mute byp byp_n lna
Rload out back 50 noisy=0
Vout back 0 dc 0 ac 0

.control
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
