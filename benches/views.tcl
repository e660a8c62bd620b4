# Touchstone views of the amplifier at one corner, in high gain and in bypass: S-parameters and noise parameters

source [file join [file dirname [file normalize [info script]]] twoport_noise.tcl]

namespace eval views {
    variable noise_sweep "lin 36 0.7e9 4.2e9"
}

# M1's gate resistance in ohm, from the noise bench's post line in the configuration
proc views::gate_resistance {config} {
    set channel [open $config r]
    set text [read $channel]
    close $channel
    if {![regexp {post = "tclsh measure/nfpost\.tcl ([^"]*)"} $text -> words]} {
        error "$config: no post line of the noise bench"
    }
    set options [noise::post_options $words]
    foreach key {sheet finger_w finger_l} {
        if {![string is double -strict [dict get $options $key]] || [dict get $options $key] <= 0.0} {
            error "$config: the noise bench's $key '[dict get $options $key]' is not a positive number"
        }
    }
    noise::gate_resistance [dict get $options sheet] [dict get $options finger_w] [dict get $options finger_l] \
        [dict get $options fingers]
}

# Two-sided correlation matrix of M1's gate-resistance noise, referred to the input. The noise bench puts
# 4kTRg at the gate, which the shunt feedback refers to the input as that voltage in series and the same
# over RF in shunt, in phase. We take RF = 50 (1 + A), the feedback that matches 50 ohm at the stage-1
# gain A, so a 50 ohm source sees exactly the noise bench's added factor Rg/50 (T/T0) ((2 + A)/(1 + A))^2.
proc views::gate_correlation {rg temp_k gain} {
    if {$gain <= 0.0} { error "stage-1 gain $gain is not positive" }
    set power [expr {2.0 * $noise::boltzmann * $temp_k * $rg}]
    set y_feedback [expr {1.0 / (50.0 * (1.0 + $gain))}]
    list [cx::make $power] [cx::make [expr {$power * $y_feedback}]] [cx::make [expr {$power * $y_feedback}]] \
        [cx::make [expr {$power * $y_feedback * $y_feedback}]]
}

proc views::with_gate {parameters rg temp_k gain} {
    set amplifier [cascade::correlation [dict get $parameters fmin] [dict get $parameters rn] [dict get $parameters yopt]]
    cascade::parameters [cascade::mat_add $amplifier [views::gate_correlation $rg $temp_k $gain]]
}

# Noise figure in dB that a set of noise parameters gives a 50 ohm source
proc views::nf_50ohm {parameters} {
    set correlation [cascade::correlation [dict get $parameters fmin] [dict get $parameters rn] [dict get $parameters yopt]]
    noise::db [cascade::noise_factor $correlation {50.0 0.0}]
}

# One mode's deck: S-parameters from 0.1 to 20 GHz, then .noise from the source set into a noiseless load
proc views::deck {title includes tag after_noise} {
    variable noise_sweep
    return [join [list $title {*}$includes ".options sparse" "" "Vdd vdd 0 {vdd}" "
* S-parameters
V1 sp_in 0 dc 0 ac 1 portnum 1 z0 50
V2 sp_out 0 dc 0 ac 0 portnum 2 z0 50
Xsp sp_in sp_out vdd 0 en mute byp byp_n lna

* .noise from the source set, noiseless load
[twoport::source_lines $tag n_in]
Xn n_in n_out vdd 0 en mute byp byp_n lna
Rnload n_out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p ${tag}_s.s2p

[twoport::noise_runs $tag n_out $noise_sweep 0]
$after_noise
.endc
.end"] \n]
}

proc views::write {path sdata rows comment} {
    touchstone::write_s2p $path [dict get $sdata z0] [dict get $sdata freq_ghz] [dict get $sdata s] $rows $comment
    set check [touchstone::read_s2p $path]
    if {[llength [dict get $check noise]] != [llength $rows] || [llength [dict get $check s]] != 200} {
        error "$path does not read back whole"
    }
}

proc views::main {} {
    global env root twoport::sources
    ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP}
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set temp_k [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set rg [views::gate_resistance [file join $root signoff lna.toml]]
    set seconds 0.0

    # runs
    set stage1_gain "ac $views::noise_sweep
let gain1 = mag(v(xn.interstage) / v(n_in))
wrdata gain1.txt gain1"
    set deck [views::deck "LNA in high gain on the extracted core: S-parameters and .noise at the fit's sources" \
        [ngspice::core_includes] amp $stage1_gain]
    set seconds [expr {$seconds + [twoport::simulate $folder views $deck]}]
    set deck [views::deck "LNA in bypass on the extracted core: S-parameters and .noise at the fit's sources" \
        [list {*}[ngspice::core_includes false] ".include [file join $root benches bypass.inc]"] bypass ""]
    set seconds [expr {$seconds + [twoport::simulate $folder views_bypass $deck]}]

    # high gain, with M1's gate resistance
    set sdata [touchstone::read_s2p [file join $folder amp_s.s2p]]
    set gain [table::read_wrdata [file join $folder gain1.txt]]
    set rows {}
    set nf {}
    set worst_condition 0.0
    foreach pair [cascade::fit_runs [twoport::read_runs $folder amp] $sources] {
        lassign $pair freq parameters
        set worst_condition [expr {max($worst_condition, [dict get $parameters condition])}]
        set parameters [views::with_gate $parameters $rg $temp_k [table::at $gain $freq]]
        lappend rows [touchstone::noise_row_from [expr {$freq / 1e9}] $parameters [dict get $sdata z0]]
        lappend nf [list $freq [views::nf_50ohm $parameters]]
    }
    set comment "lna at $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C), extracted core lna_core, high gain\n"
    append comment "noise parameters fitted from .noise at [llength $sources] source impedances, small-signal estimates\n"
    append comment [format "M1's gate-resistance noise is included (%.4f ohm, referred to the input as the noise bench refers it)" $rg]
    views::write [file join $folder lna_$corner.s2p] $sdata $rows $comment
    set nfmin [lmap row $rows {lindex $row 1}]
    set noise_freq [lmap row $rows {expr {[lindex $row 0] * 1e9}}]

    # bypass
    set bypass_sdata [touchstone::read_s2p [file join $folder bypass_s.s2p]]
    set bypass_rows {}
    set bypass_nf {}
    foreach pair [cascade::fit_runs [twoport::read_runs $folder bypass] $sources] {
        lassign $pair freq parameters
        set worst_condition [expr {max($worst_condition, [dict get $parameters condition])}]
        lappend bypass_rows [touchstone::noise_row_from [expr {$freq / 1e9}] $parameters [dict get $bypass_sdata z0]]
        lappend bypass_nf [list $freq [views::nf_50ohm $parameters]]
    }
    set comment "lna at $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C), extracted core lna_core, bypass\n"
    append comment "amplifier powered down, S1 and S2 closed, S3 open\n"
    append comment "noise parameters fitted from .noise at [llength $sources] source impedances, small-signal estimates\n"
    append comment "M1's gate-resistance noise is not included (M1 is off in bypass)\n"
    append comment "the switches' channel noise is the kit's, which at zero drain-source voltage reads below 4kT Re(Y) (doc/model.rst)"
    views::write [file join $folder lna_${corner}_bypass.s2p] $bypass_sdata $bypass_rows $comment
    set bypass_s21 {}
    foreach freq [dict get $bypass_sdata freq_ghz] point [dict get $bypass_sdata s] {
        lappend bypass_s21 [list [expr {$freq * 1e9}] [expr {20.0 * log10([cx::abs [lindex $point 1]])}]]
    }

    # figures
    puts [format "nfmin_max_db = %.4f" [tcl::mathfunc::max {*}$nfmin]]
    puts [format "nfmin_2g_db = %.4f" [twoport::at $noise_freq $nfmin 2.0e9]]
    puts [format "nfmin_4g2_db = %.4f" [twoport::at $noise_freq $nfmin 4.2e9]]
    puts [format "nf_50ohm_2g_db = %.4f" [table::at $nf 2.0e9]]
    puts [format "nf_50ohm_4g2_db = %.4f" [table::at $nf 4.2e9]]
    puts [format "rg1_ohm = %.4f" $rg]
    puts [format "bypass_s21_2g4_db = %.4f" [table::at $bypass_s21 2.4e9]]
    puts [format "bypass_nfmin_max_db = %.4f" [tcl::mathfunc::max {*}[lmap row $bypass_rows {lindex $row 1}]]]
    puts [format "bypass_nf_50ohm_2g4_db = %.4f" [table::at $bypass_nf 2.4e9]]
    puts [format "fit_condition_max = %.2f" $worst_condition]
    puts stderr [format "ngspice took %.1f s" $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch views::main message]} {
        puts stderr "views: $message"
        exit 1
    }
}
