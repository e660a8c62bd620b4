LNA S-parameters from 0.7 to 4.2 GHz
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice

Vdd vdd 0 {vdd}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Xdut in out vdd 0 lna

.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"

* headroom of the RF devices at the operating point
let vds1 = @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[vds]
let vds2 = @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[vds]
let vds3 = @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[vds]
let m1 = vds1 - @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = vds2 - @m.xdut.xcore.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = vds3 - @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let headroom = min(m1, min(m2, m3))
echo "m1_margin_v = $&m1"
echo "m2_margin_v = $&m2"
echo "m3_margin_v = $&m3"
echo "headroom_v = $&headroom"

* replicas against the RF devices: drain voltage and current ratio, 20 by design
let id1 = @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[id]
let id1r = @m.xdut.xcore.xdist.xm1r_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xdist.xm1r_2.msky130_fd_pr__nfet_01v8[id]
let id1r = id1r + @m.xdut.xcore.xdist.xm1r_3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xdist.xm1r_4.msky130_fd_pr__nfet_01v8[id]
let id3 = @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[id]
let id3r = @m.xdut.xcore.xdist.xm3r_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xdist.xm3r_2.msky130_fd_pr__nfet_01v8[id]
let ratio1 = id1 / id1r
let ratio3 = id3 / id3r
let vds1r = @m.xdut.xcore.xdist.xm1r_1.msky130_fd_pr__nfet_01v8[vds]
let vds3r = @m.xdut.xcore.xdist.xm3r_1.msky130_fd_pr__nfet_01v8[vds]
let id1_ma = id1 * 1000
let id3_ma = id3 * 1000
echo "id1_ma = $&id1_ma"
echo "id3_ma = $&id3_ma"
echo "replica1_ratio = $&ratio1"
echo "replica3_ratio = $&ratio3"
echo "vds1_v = $&vds1"
echo "vds1_replica_v = $&vds1r"
echo "vds3_v = $&vds3"
echo "vds3_replica_v = $&vds3r"

sp lin 36 0.7e9 4.2e9
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
let s21_min = vecmin(s21)
let s11_max = vecmax(s11)
let s22_max = vecmax(s22)
let s21_2g4 = s21[17]
let s21_4g2 = s21[35]
echo "s21_min_db = $&s21_min"
echo "s11_max_db = $&s11_max"
echo "s22_max_db = $&s22_max"
echo "s21_2g4_db = $&s21_2g4"
echo "s21_4g2_db = $&s21_4g2"

* stage-1 gain identity: with a matched input, A1 Rin equals RF1
let zin = 50 * (1 + S_1_1[3]) / (1 - S_1_1[3])
let rin = mag(zin)
echo "rin_1g_ohm = $&rin"
set rin_value = "$&rin"
ac lin 1 1e9 1e9
let a1 = mag(v(xdut.interstage) / v(xdut.xcore.xs1.g1))
let a1_rin = a1 * $rin_value
echo "a1_1g = $&a1"
echo "a1_rin_1g_ohm = $&a1_rin"
.endc
.end
