# Cascade noise check: each stage's noise parameters cascaded in chain form against .noise of the whole

source [file join [file dirname [file normalize [info script]]] twoport_noise.tcl]

proc interstage_capacitance {} {
    global root
    set channel [open [file join $root circuits lna.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*Cw_interstage\s+\S+\s+\S+\s+([0-9.eE+-]+)f\s*$} $text -> femtofarad]} {
        error "circuits/lna.spice: no Cw_interstage line in femtofarad"
    }
    expr {$femtofarad * 1e-15}
}

proc main {} {
    global env twoport::sources
    twoport::environment
    set folder $env(SIGNOFF_DIR)
    set sweep "lin 36 0.7e9 4.2e9"
    set block 1e-9

    set deck [twoport::deck_head "LNA stages alone and whole: S-parameters and .noise for the cascade check"]
    append deck "

* stage 1 with the midpoint inductor, s1_out through a DC block, S-parameters
V1 sp1_in 0 dc 0 ac 1 portnum 1 z0 50
V2 sp1_out 0 dc 0 ac 0 portnum 2 z0 50
Xsp1 sp1_in sp1_s1 sp1_s2 sp1_rf sp1_lma sp1_lmb vdd 0 en mute byp byp_n lna_core
Xsp1lm sp1_lma sp1_lmb inductor_q10 l={lm_midpoint}
Csp1block sp1_s1 sp1_out $block
Rsp1s2 sp1_s2 0 50
Rsp1rf sp1_rf 0 50

* stage 2 alone, stage 1 idle and terminated, S-parameters
V3 sp2_in 0 dc 0 ac 0 portnum 3 z0 50
V4 sp2_out 0 dc 0 ac 0 portnum 4 z0 50
Xsp2 sp2_rfin sp2_s1 sp2_in sp2_out sp2_lma sp2_lmb vdd 0 en mute byp byp_n lna_core
Xsp2lm sp2_lma sp2_lmb inductor_q10 l={lm_midpoint}
Rsp2rfin sp2_rfin 0 50
Csp2block sp2_s1 sp2_t 1n
Rsp2t sp2_t 0 50

* stage 1 for .noise, noiseless terminations
[twoport::source_lines s1 n1_in]
Xn1 n1_in n1_s1 n1_s2 n1_rf n1_lma n1_lmb vdd 0 en mute byp byp_n lna_core
Xn1lm n1_lma n1_lmb inductor_q10 l={lm_midpoint}
Cn1block n1_s1 n1_out $block
Rn1load n1_out 0 50 noisy=0
Rn1s2 n1_s2 0 50 noisy=0
Rn1rf n1_rf 0 50 noisy=0

* stage 2 for .noise, stage 1 idle behind noiseless terminations
[twoport::source_lines s2 n2_in]
Xn2 n2_rfin n2_s1 n2_in n2_out n2_lma n2_lmb vdd 0 en mute byp byp_n lna_core
Xn2lm n2_lma n2_lmb inductor_q10 l={lm_midpoint}
Rn2rfin n2_rfin 0 50 noisy=0
Cn2block n2_s1 n2_t 1n
Rn2t n2_t 0 50 noisy=0
Rn2load n2_out 0 50 noisy=0

* whole amplifier from 50 ohm, as the noise bench has it but with no gate-resistance term
Vwhole w_src 0 dc 0 ac 1
Rwhole w_src w_in 50 noisy=0
Xwhole w_in w_out vdd 0 en mute byp byp_n lna
Rwholeload w_out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
sp $sweep
set sp_plot = \$curplot
setplot new
let frequency = {\$sp_plot}.frequency
setscale frequency
let Rbase = 50
let S_1_1 = {\$sp_plot}.S_1_1
let S_2_1 = {\$sp_plot}.S_2_1
let S_1_2 = {\$sp_plot}.S_1_2
let S_2_2 = {\$sp_plot}.S_2_2
wrs2p stage1.s2p
let S_1_1 = {\$sp_plot}.S_3_3
let S_2_1 = {\$sp_plot}.S_4_3
let S_1_2 = {\$sp_plot}.S_3_4
let S_2_2 = {\$sp_plot}.S_4_4
wrs2p stage2.s2p

noise v(w_out) Vwhole $sweep
setplot noise1
write whole.raw inoise_spectrum

[twoport::noise_runs s1 n1_out $sweep 1]

[twoport::noise_runs s2 n2_out $sweep [expr {1 + [llength $sources]}]]
.endc
.end
"
    set seconds [twoport::simulate $folder cascade $deck]

    # stage data on the noise sweep
    set stage1 [touchstone::read_s2p [file join $folder stage1.s2p]]
    set stage2 [touchstone::read_s2p [file join $folder stage2.s2p]]
    set fit1 [cascade::fit_runs [twoport::read_runs $folder s1] $sources]
    set fit2 [cascade::fit_runs [twoport::read_runs $folder s2] $sources]
    set whole [rawfile::load [file join $folder whole.raw]]
    set frequency [dict get $whole values frequency]
    set cw [interstage_capacitance]

    set worst_condition 0.0
    foreach fits [list $fit1 $fit2] {
        foreach pair $fits { set worst_condition [expr {max($worst_condition, [dict get [lindex $pair 1] condition])}] }
    }

    set figures {}
    foreach {label freq} {2g 2.0e9 4g2 4.2e9} {
        set w [expr {2.0 * acos(-1) * $freq}]
        set p1 [twoport::at $frequency [lmap pair $fit1 {lindex $pair 1}] $freq]
        set p2 [twoport::at $frequency [lmap pair $fit2 {lindex $pair 1}] $freq]
        set s1 [twoport::at [lmap f [dict get $stage1 freq_ghz] {expr {$f * 1e9}}] [dict get $stage1 s] $freq]

        # stage 1 without the bench's DC block, then the interstage shunt ahead of stage 2
        set a1 [cascade::chain_from_s {*}$s1 [dict get $stage1 z0]]
        set a1 [cascade::mat_mul $a1 [cascade::series_impedance [list 0.0 [expr {1.0 / ($w * $block)}]]]]
        set shunt [cascade::shunt_admittance [list 0.0 [expr {$w * $cw}]]]
        set ca1 [cascade::correlation [dict get $p1 fmin] [dict get $p1 rn] [dict get $p1 yopt]]
        set ca2 [cascade::correlation [dict get $p2 fmin] [dict get $p2 rn] [dict get $p2 yopt]]
        set ca [cascade::join $ca1 [cascade::mat_mul $a1 $shunt] $ca2]

        set nf_cascade [noise::db [cascade::noise_factor $ca {50.0 0.0}]]
        set density [twoport::at $frequency [dict get $whole values inoise_spectrum] $freq]
        set nf_noise [noise::db [noise::factor $density 50.0]]
        dict set figures nf_cascade_${label}_db $nf_cascade
        dict set figures nf_noise_${label}_db $nf_noise
        dict set figures nfmin1_${label}_db [noise::db [dict get $p1 fmin]]
        dict set figures nfmin2_${label}_db [noise::db [dict get $p2 fmin]]
        dict set figures nf1_${label}_db [noise::db [cascade::noise_factor $ca1 {50.0 0.0}]]
        lappend errors [expr {abs($nf_cascade - $nf_noise)}]
    }

    puts [format "nf_error_db = %.6f" [tcl::mathfunc::max {*}$errors]]
    dict for {name value} $figures { puts [format "%s = %.4f" $name $value] }
    puts [format "fit_condition_max = %.2f" $worst_condition]
    puts stderr [format "ngspice took %.1f s" $seconds]
}

if {[catch main message]} {
    puts stderr "cascade: $message"
    exit 1
}
