LNA mode changes sequenced by lna_ctrl, the lines of a mode bench deck that the datasheet reads
Vdd vdd 0 pwl(0 0 1.000000e-06 {vdd})
Vrst_n rst_n_drive 0 pwl( 0.000000e+00 0 2.000000e-06 0 2.000200e-06 1.8 )
Vgain_step gain_step_drive 0 pwl( 0.000000e+00 0 1.600000e-05 0 1.600020e-05 1.8 2.000000e-05 1.8
+ 2.000020e-05 0 )
ainputs [rst_n_drive gain_step_drive] [rst_n gain_step] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9
aclock clock_control clk clock
Vclock_control clock_control 0 0
.model clock d_osc cntl_array=[-1 1] freq_array=[5.200000e+07 5.200000e+07] duty_cycle=0.5 init_phase=90 rise_delay=2.000e-10 fall_delay=2.000e-10
asettle9 settle9 tie_low
asettle8 settle8 tie_low
asettle7 settle7 tie_high
asettle6 settle6 tie_high
asettle5 settle5 tie_low
asettle4 settle4 tie_high
asettle3 settle3 tie_low
asettle2 settle2 tie_low
asettle1 settle1 tie_low
asettle0 settle0 tie_low
.model tie_high d_pullup
.model tie_low d_pulldown
.model output_bridge dac_bridge out_low=0 out_high=1.8 t_rise=2.000e-10 t_fall=2.000e-10
.end
