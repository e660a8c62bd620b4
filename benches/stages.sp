LNA stages alone: stability and midpoint capacitances
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

Vdd vdd 0 {vdd}
.param r_lm = {2*3.14159265*4e9*lm_midpoint/10}
Vlm lm_value 0 {lm_midpoint}

* stage 1 with the midpoint inductor, s1_out through the bench's own DC block
V1 in1 0 dc 0 ac 1 portnum 1 z0 50
V2 out1 0 dc 0 ac 0 portnum 2 z0 50
X1 in1 s1_out1 s2_in1 rfout1 lm_a1 lm_b1 vdd 0 en mute byp byp_n lna_core
Vlm1 lm_a1 lm_x1 0
Xlm1 lm_x1 lm_b1 inductor_q10 l={lm_midpoint}
Cblock1 s1_out1 out1 1n
Rterm1 s2_in1 0 50
Rload1 rfout1 0 50

* stage 2 alone, stage 1 idle and terminated
V3 in2 0 dc 0 ac 0 portnum 3 z0 50
V4 out2 0 dc 0 ac 0 portnum 4 z0 50
X2 rfin2 s1_out2 in2 out2 lm_a2 lm_b2 vdd 0 en mute byp byp_n lna_core
Xlm2 lm_a2 lm_b2 inductor_q10 l={lm_midpoint}
Rterm2 rfin2 0 50
Cterm2 s1_out2 t2 1n
Rterm2b t2 0 50

* stage 1 with the midpoint inductor shorted
V5 in3 0 dc 0 ac 1 portnum 5 z0 50
V6 out3 0 dc 0 ac 0 portnum 6 z0 50
X3 in3 s1_out3 s2_in3 rfout3 lm_a3 lm_b3 vdd 0 en mute byp byp_n lna_core
Vlm3 lm_a3 lm_b3 0
Cblock3 s1_out3 out3 1n
Rterm3 s2_in3 0 50
Rload3 rfout3 0 50

* midpoint capacitances, each node driven with the other held at AC ground and the inductor
* opened for AC with its DC path kept, so the damping resistor's conductance stays out of Im(Y)
X4 rfin4 s1_out4 s2_in4 rfout4 lm_a4 lm_b4 vdd 0 en mute byp byp_n lna_core
Lopen4 lm_a4 lm_x4 1
Rdc4 lm_x4 lm_b4 {r_lm}
Ia4 0 lm_a4 dc 0 ac 1
Cac4 lm_b4 0 1u
Rterm4 rfin4 0 50
Rterm4c s2_in4 0 50
Cterm4 s1_out4 t4 1n
Rterm4b t4 0 50
Rload4 rfout4 0 50
X5 rfin5 s1_out5 s2_in5 rfout5 lm_a5 lm_b5 vdd 0 en mute byp byp_n lna_core
Lopen5 lm_a5 lm_x5 1
Rdc5 lm_x5 lm_b5 {r_lm}
Ib5 0 lm_b5 dc 0 ac 1
Cac5 lm_a5 0 1u
Rterm5 rfin5 0 50
Rterm5c s2_in5 0 50
Cterm5 s1_out5 t5 1n
Rterm5b t5 0 50
Rload5 rfout5 0 50

.control
sp dec 40 1e7 2e10
let Rbase = 50
set sp_plot = $curplot

* one Touchstone file a two-port
setplot new
let frequency = {$sp_plot}.frequency
setscale frequency
let S_1_1 = {$sp_plot}.S_1_1
let S_2_1 = {$sp_plot}.S_2_1
let S_1_2 = {$sp_plot}.S_1_2
let S_2_2 = {$sp_plot}.S_2_2
let Rbase = 50
wrs2p stage1.s2p
let S_1_1 = {$sp_plot}.S_3_3
let S_2_1 = {$sp_plot}.S_4_3
let S_1_2 = {$sp_plot}.S_3_4
let S_2_2 = {$sp_plot}.S_4_4
wrs2p stage2.s2p
let S_1_1 = {$sp_plot}.S_5_5
let S_2_1 = {$sp_plot}.S_6_5
let S_1_2 = {$sp_plot}.S_5_6
let S_2_2 = {$sp_plot}.S_6_6
wrs2p stage1_lm_short.s2p

* small-signal view, 0.1 to 4.2 GHz in 0.1 GHz steps
ac lin 42 1e8 4.2e9
let w = 2 * 3.14159265 * frequency
let c1 = imag(1 / v(lm_a4)) / w * 1e15
let c2 = imag(1 / v(lm_b5)) / w * 1e15
let c1_ff = 0
let c2_ff = 0
meas ac c1_ff find c1 at=4e9
meas ac c2_ff find c2 at=4e9

* series formula at 4 GHz
let c1_4g = c1_ff * 1e-15
let c2_4g = c2_ff * 1e-15
let w0 = 2 * 3.14159265 * 4e9
let lm_formula = (c1_4g + c2_4g) / (w0 * w0 * c1_4g * c2_4g)
let lm_formula_nh = lm_formula * 1e9
let lm_used_nh = @vlm[dc] * 1e9
echo "lm_formula_nh = $&lm_formula_nh"
echo "lm_used_nh = $&lm_used_nh"
let lm_ratio = lm_used_nh / lm_formula_nh
echo "lm_ratio = $&lm_ratio"

.endc
.end
