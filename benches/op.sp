LNA operating point: headroom, replicas, stage currents and the stage-1 gain identity, schematic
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

* headroom of the RF devices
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

* M3's replica against M3, 20 by design
let id1 = @m.xdut.xcore.xs1.xm1.msky130_fd_pr__nfet_01v8[id]
let id3 = @m.xdut.xcore.xs2.xm3.msky130_fd_pr__nfet_01v8[id]
let id3r = @m.xdut.xcore.xdist.xm3r.msky130_fd_pr__nfet_01v8[id]
let ratio3 = id3 / id3r
let vds3r = @m.xdut.xcore.xdist.xm3r.msky130_fd_pr__nfet_01v8[vds]
let id1_ma = id1 * 1000
let id3_ma = id3 * 1000
echo "id1_ma = $&id1_ma"
echo "id3_ma = $&id3_ma"
echo "replica3_ratio = $&ratio3"
echo "vds1_v = $&vds1"
echo "vds3_v = $&vds3"
echo "vds3_replica_v = $&vds3r"

* M3's gate takes its level from vg3 alone
let vgate3 = v(xdut.xcore.xs2.g3)
let vbias3 = v(xdut.xcore.vg3)
echo "vgate3_v = $&vgate3"
echo "vg3_v = $&vbias3"

* stage-1 gain identity at 1 GHz: A1 Rin against RF1
sp lin 1 1e9 1e9
let zin = 50 * (1 + S_1_1) / (1 - S_1_1)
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
