LNA power-up from a supply ramp, then a 2.4 GHz tone
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice

.param ramp_us = 1
.param settle_us = 15

* supply ramp from zero, no tone during start-up
Vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})

* -36 dBm tone after the bias has settled: one cycle of 16 samples repeated, so the
* breakpoints hold the step fine inside the tone window only
Vtone emf 0 pwl(0 0 26.0417p 0.003827 52.0833p 0.007071 78.125p 0.009239 104.167p 0.01
+ 130.208p 0.009239 156.25p 0.007071 182.292p 0.003827 208.333p 0 234.375p -0.003827
+ 260.417p -0.007071 286.458p -0.009239 312.5p -0.01 338.542p -0.009239 364.583p -0.007071
+ 390.625p -0.003827 416.667p 0 r=0 td={(ramp_us + settle_us) * 1u})
Rsrc emf in 50
Vramp ramp_value 0 {ramp_us}
Vsettle settle_value 0 {settle_us}
Xdut in out vdd 0 en mute byp byp_n lna

* control pins in high gain, at vdd levels that rise with the logic's own supply over the ramp
Ven en_drive 0 pwl(0 0 {ramp_us * 1u} {vdd})
Ren en_drive en 1k
Vmute mute_drive 0 dc 0
Rmute mute_drive mute 1k
Vbyp byp_drive 0 dc 0
Rbyp byp_drive byp 1k
Vbyp_n byp_n_drive 0 pwl(0 0 {ramp_us * 1u} {vdd})
Rbyp_n byp_n_drive byp_n 1k
Rload out 0 50

.control
save v(emf) v(out) v(vdd) i(vdd)
let t_ramp = @vramp[dc] * 1e-6
let t_tone = t_ramp + @vsettle[dc] * 1e-6
let t_stop = t_tone + 12.5e-9
tran 20n $&t_stop 0 20n

* idle supply from the transient before the tone
let idd = -i(vdd)
let t_idle = t_tone - 3e-6
meas tran idd_final avg idd from=$&t_idle to=$&t_tone
let idd_ma = idd_final * 1000
meas tran supply find v(vdd) at=$&t_tone
let power = idd_final * supply * 1000
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power"

* start-up time from the end of the ramp, only where the amplifier started
let deviation = abs(idd - idd_final) / idd_final
meas tran deviation_max max deviation from=$&t_ramp to=$&t_tone
if idd_ma ge 8.75
  if deviation_max lt 0.02
    let start_us = 0
  else
    meas tran t_settled when deviation=0.02 fall=last from=$&t_ramp to=$&t_tone
    let start_us = (t_settled - t_ramp) * 1e6
  end
  echo "start_us = $&start_us"
end

* gain over the last twenty cycles of the tone
let t2 = t_stop
let t1 = t_stop - 20 / 2.4e9
let w = 2 * 3.14159265 * 2.4e9
let out_sin = v(out) * sin(w * (time - t_tone))
let out_cos = v(out) * cos(w * (time - t_tone))
let emf_sin = v(emf) * sin(w * (time - t_tone))
let emf_cos = v(emf) * cos(w * (time - t_tone))
meas tran os integ out_sin from=$&t1 to=$&t2
meas tran oc integ out_cos from=$&t1 to=$&t2
meas tran es integ emf_sin from=$&t1 to=$&t2
meas tran ec integ emf_cos from=$&t1 to=$&t2
let gain = 20 * log10(2 * sqrt(os * os + oc * oc) / sqrt(es * es + ec * ec))
echo "gain_db = $&gain"
.endc
.end
