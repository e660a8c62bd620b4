LNA start-up from en: the supply is up with the amplifier off, then en rises
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice

.param en_edge_ns = 1
.param ramp_us = 1
.param off_us = 3
.param settle_us = 15

* supply ramp from zero with en low
Vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})

Rsrc in 0 50
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50

* control pins: bypass open, mute released, en rising after off_us over en_edge_ns
Ven en_drive 0 pwl(0 0 {off_us * 1u} 0 {off_us * 1u + en_edge_ns * 1n} {vdd})
Ren en_drive en 1k
Vmute mute_drive 0 dc 0
Rmute mute_drive mute 1k
Vbyp byp_drive 0 dc 0
Rbyp byp_drive byp 1k
Vbyp_n byp_n_drive 0 pwl(0 0 {ramp_us * 1u} {vdd})
Rbyp_n byp_n_drive byp_n 1k
Vrise rise_value 0 {off_us * 1u}
Vedge edge_value 0 {off_us * 1u + en_edge_ns * 1n}
Vstop stop_value 0 {(off_us + settle_us) * 1u + en_edge_ns * 1n}

.control
save v(vdd) i(vdd)
let t_rise = @vrise[dc]
let t_edge = @vedge[dc]
let t_stop = @vstop[dc]
tran 20n $&t_stop 0 20n

* idle supply before en, then the final supply
let idd = -i(vdd)
let t_off = t_rise - 1e-6
meas tran idd_off avg idd from=$&t_off to=$&t_rise
let t_idle = t_stop - 3e-6
meas tran idd_final avg idd from=$&t_idle to=$&t_stop
let idd_off_ua = idd_off * 1e6
let idd_ma = idd_final * 1000
echo "idd_off_ua = $&idd_off_ua"
echo "idd_ma = $&idd_ma"

* start-up time from the end of the en edge, only where the amplifier started
let deviation = abs(idd - idd_final) / idd_final
meas tran deviation_max max deviation from=$&t_edge to=$&t_stop
if idd_ma ge 8.75
  if deviation_max lt 0.02
    let start_us = 0
  else
    meas tran t_settled when deviation=0.02 fall=last from=$&t_edge to=$&t_stop
    let start_us = (t_settled - t_edge) * 1e6
  end
  echo "start_us = $&start_us"
end
.endc
.end
