LNA S-parameters from 0.7 to 4.2 GHz
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

Vdd vdd 0 {vdd}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Xdut in out vdd 0 en mute byp byp_n lna

.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"

sp lin 36 0.7e9 4.2e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
let s21_min = vecmin(s21)
let s11_max = vecmax(s11)
let s22_max = vecmax(s22)
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "s22_max_db = $&s22_max"
meas sp s21_2g4_db find s21 at=2.4e9
meas sp s21_4g2_db find s21 at=4.2e9
.endc
.end
