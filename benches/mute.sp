LNA muted: S-parameters from 0.7 to 4.2 GHz with the amplifier running and stage 2's gate held low
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice

Vdd vdd 0 {vdd}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Xdut in out vdd 0 en mute byp byp_n lna

* control pins: amplifier enabled, mute asserted, bypass open
Ven en_drive 0 dc {vdd}
Ren en_drive en 1k
Vmute mute_drive 0 dc {vdd}
Rmute mute_drive mute 1k
Vbyp byp_drive 0 dc 0
Rbyp byp_drive byp 1k
Vbyp_n byp_n_drive 0 dc {vdd}
Rbyp_n byp_n_drive byp_n 1k

.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"

sp lin 36 0.7e9 4.2e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s21_max = vecmax(s21)
let s11_max = vecmax(s11)
echo "s21_max_db = $&s21_max"
echo "s11_max_db = $&s11_max"
.endc
.end
