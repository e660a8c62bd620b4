LNA midpoint current transfer of stage 1 with the inductor as built and shorted, schematic
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

Vdd vdd 0 {vdd}

* stage 1 with the midpoint inductor, s1_out through the bench's own DC block
Rsrc1 in1 0 50
Iin1 0 in1 dc 0 ac 1
X1 in1 s1_out1 s2_in1 rfout1 lm_a1 lm_b1 vdd 0 en mute byp byp_n lna_core
Vlm1 lm_a1 lm_x1 0
Xlm1 lm_x1 lm_b1 inductor_q10 l={lm_midpoint}
Cblock1 s1_out1 out1 1n
Rload1 out1 0 50
Rterm1 s2_in1 0 50
Rout1 rfout1 0 50

* the same with the inductor shorted
Rsrc3 in3 0 50
Iin3 0 in3 dc 0 ac 1
X3 in3 s1_out3 s2_in3 rfout3 lm_a3 lm_b3 vdd 0 en mute byp byp_n lna_core
Vlm3 lm_a3 lm_b3 0
Cblock3 s1_out3 out3 1n
Rload3 out3 0 50
Rterm3 s2_in3 0 50
Rout3 rfout3 0 50

.control
* 0.1 to 4.2 GHz in 0.1 GHz steps
ac lin 42 1e8 4.2e9

* current through LM and its damping resistor together over v(M1 gate), against its value at 0.1 GHz
let r_damp = @r.x1.xrdamp.rsky130_fd_pr__res_generic_po[resistance]
let t_built = (i(vlm1) + (v(lm_a1) - v(lm_b1)) / r_damp) / v(x1.xs1.g1)
let t_short = i(vlm3) / v(x3.xs1.g1)

* meas would read the complex reference as its real part, so it is picked out by frequency
let at_reference = abs(frequency - 1e8) lt 1e6
if vecmax(at_reference) eq 0
  echo "error: the sweep holds no point at 0.1 GHz"
  quit 1
end
let reference = vecmax(at_reference * vector(length(frequency)))
let alpha = t_built / t_built[reference]
let alpha_short = t_short / t_short[reference]
let alpha_mag = mag(alpha)
let alpha_deg = 180 / 3.14159265 * cph(alpha)
let alpha_short_mag = mag(alpha_short)
let alpha_short_deg = 180 / 3.14159265 * cph(alpha_short)

meas ac alpha_1g find alpha_mag at=1e9
meas ac alpha_1g_deg find alpha_deg at=1e9
meas ac alpha_2g4 find alpha_mag at=2.4e9
meas ac alpha_2g4_deg find alpha_deg at=2.4e9
meas ac alpha_3g1 find alpha_mag at=3.1e9
meas ac alpha_3g1_deg find alpha_deg at=3.1e9
meas ac alpha_4g2 find alpha_mag at=4.2e9
meas ac alpha_4g2_deg find alpha_deg at=4.2e9
meas ac alpha_short_4g2 find alpha_short_mag at=4.2e9
meas ac alpha_short_4g2_deg find alpha_short_deg at=4.2e9
.endc
.end
