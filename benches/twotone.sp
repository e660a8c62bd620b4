LNA two tones at 2.4 and 2.41 GHz on the transistors, -40 and -30 dBm a tone
.include ../circuits/inductor_q10.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice
.include high_gain.inc

.param tone_low = -40
.param tone_high = -30

Vdd vdd 0 {vdd}

* one amplifier a level, each between 50 ohm
Blow emf_low 0 V = sqrt(8 * 50 * 1e-3 * pow(10, tone_low / 10)) * (sin(2 * 3.14159265 * 2.4e9 * time) + sin(2 * 3.14159265 * 2.41e9 * time))
Rlow emf_low in_low 50
Xlow in_low out_low vdd 0 en mute byp byp_n lna
Rload_low out_low 0 50
Bhigh emf_high 0 V = sqrt(8 * 50 * 1e-3 * pow(10, tone_high / 10)) * (sin(2 * 3.14159265 * 2.4e9 * time) + sin(2 * 3.14159265 * 2.41e9 * time))
Rhigh emf_high in_high 50
Xhigh in_high out_high vdd 0 en mute byp byp_n lna
Rload_high out_high 0 50
Vlow level_low 0 {tone_low}
Vhigh level_high 0 {tone_high}

.control
* 2 ps steps, so that the last 100 ns hold whole cycles of every tone on an even grid
save v(out_low) v(out_high)
tran 2p 110n 0 2p
linearize v(out_low) v(out_high)
wrdata tones.txt v(out_low) v(out_high)
echo "tone_low_dbm $&@vlow[dc]" > tone_levels.txt
echo "tone_high_dbm $&@vhigh[dc]" >> tone_levels.txt
.endc
.end
