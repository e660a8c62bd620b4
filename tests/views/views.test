package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches views.tcl]
# VIEWS names another folder of views, for a run outside build/views
set views_folder [expr {[info exists env(VIEWS)] ? [file normalize $env(VIEWS)] : [file join $root build views]}]
file mkdir [file join $root build tests views]
configure -tmpdir [file join $root build tests views]

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}}}

# A missing file fails its case, because CI runs this after make views
proc view_path {corner {mode ""}} {
    set path [file join $::views_folder lna_$corner[expr {$mode eq "" ? "" : "_$mode"}].s2p]
    if {![file exists $path]} { error "$path is missing: run make views first" }
    return $path
}

proc view {corner {mode ""}} {
    touchstone::read_s2p [view_path $corner $mode]
}

# The header's line on M1's gate-resistance noise
proc gate_line {corner {mode ""}} {
    set channel [open [view_path $corner $mode] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^! (M1's gate-resistance noise is .*)$} $text -> line]} { return "no line" }
    regexp {is (not included|included)} $line -> state
    return $state
}

proc shape {data} {
    set freqs [dict get $data freq_ghz]
    set noise [dict get $data noise]
    list [dict get $data z0] [llength $freqs] [lindex $freqs 0] [lindex $freqs end] \
        [llength $noise] [lindex $noise 0 0] [lindex $noise end 0]
}

# NFmin from 0 to 10 dB, |Gamma_opt| below 1 and Rn/50 from 0 to 2 at every noise point
proc plausible {data} {
    set bad {}
    foreach row [dict get $data noise] {
        lassign $row freq nfmin_db gamma_mag gamma_deg rn
        if {$nfmin_db <= 0.0 || $nfmin_db > 10.0 || $gamma_mag >= 1.0 || $rn <= 0.0 || $rn > 2.0} {
            lappend bad $row
        }
    }
    return $bad
}

foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
    test views-$corner "lna_$corner.s2p: 0.1 to 20 GHz, noise parameters from 0.7 to 4.2 GHz" -match close -body {
        set data [view $corner]
        concat [shape $data] [llength [plausible $data]]
    } -result {50 200 0.1 20 36 0.7 4.2 0}

    test views-bypass-$corner "lna_${corner}_bypass.s2p: 0.1 to 20 GHz, noise parameters from 0.7 to 4.2 GHz" -match close -body {
        set data [view $corner bypass]
        concat [shape $data] [llength [plausible $data]]
    } -result {50 200 0.1 20 36 0.7 4.2 0}

    test views-gate-$corner "the headers say that only the high-gain view holds M1's gate-resistance noise" -body {
        list [gate_line $corner] [gate_line $corner bypass]
    } -result {included {not included}}
}

# S21 in dB at a frequency inside a view's sweep, interpolated linearly in frequency
proc view_s21_db {data ghz} {
    set previous {}
    foreach freq [dict get $data freq_ghz] point [dict get $data s] {
        set db [expr {20.0 * log10([cx::abs [lindex $point 1]])}]
        if {$previous ne {} && $freq >= $ghz} {
            lassign $previous f0 d0
            return [expr {$d0 + ($db - $d0) * ($ghz - $f0) / ($freq - $f0)}]
        }
        set previous [list $freq $db]
    }
    error "$ghz GHz lies outside the view"
}

# The model card of a corner, loaded with the compiled model in plain ngspice: S21 at 2.4 GHz in dB,
# in bypass with mode 1
proc model_s21_db {corner {bypass 0}} {
    set card [file join $::views_folder lna_${corner}_model.spice]
    set osdi [file join $::views_folder lna.osdi]
    foreach path [list $card $osdi] {
        if {![file exists $path]} { error "$path is missing: run make views first" }
    }
    set deck [makeFile "Model view at $corner
.include $card
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Ndut in out 0 lna_fit bypass=$bypass
.control
pre_osdi $osdi
sp lin 3 2.3e9 2.5e9
let s21 = db(S_2_1)
meas sp model_s21_db find s21 at=2.4e9
.endc
.end
" model_view_${corner}_$bypass.sp]
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^model_s21_db\s+=\s+(\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "no S21 from the model at $corner: [string range $log end-400 end]"
    }
    return $value
}

foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
    test views-model-$corner "lna_${corner}_model.spice with lna.osdi: S21 at 2.4 GHz within 0.5 dB of lna_$corner.s2p" -body {
        set difference [expr {[model_s21_db $corner] - [view_s21_db [view $corner] 2.4]}]
        expr {abs($difference) <= 0.5 ? "agrees" : "differs by [format %.3f $difference] dB"}
    } -result agrees

    test views-model-bypass-$corner "lna_${corner}_model.spice in bypass: S21 at 2.4 GHz within 0.5 dB of lna_${corner}_bypass.s2p" -body {
        set difference [expr {[model_s21_db $corner 1] - [view_s21_db [view $corner bypass] 2.4]}]
        expr {abs($difference) <= 0.5 ? "agrees" : "differs by [format %.3f $difference] dB"}
    } -result agrees
}

# M1's gate-resistance term. With Rg = 48 x 5/0.15/12/80 ohm = 1.6667 ohm, A = 4 and T = T0, a 50 ohm
# source gains Rg/50 ((2 + A)/(1 + A))^2 = 0.048 of noise factor. A source of 25 + j25 ohm gains
# Rg/25 |1 + Zs/RF|^2 = 0.081333, with RF = 250 ohm.
test views-gate-50ohm {the gate term at 50 ohm is the noise bench's} -match close -body {
    set correlation [views::gate_correlation [noise::gate_resistance 48 5 0.15 80] 290.0 4.0]
    list [expr {[cascade::noise_factor $correlation {50.0 0.0}] - 1.0}] \
        [noise::gate_resistance_term [noise::gate_resistance 48 5 0.15 80] 50.0 290.0 4.0]
} -result {0.048 0.048}

test views-gate-complex {the gate term of a complex source} -match close -body {
    set correlation [views::gate_correlation [noise::gate_resistance 48 5 0.15 80] 290.0 4.0]
    expr {[cascade::noise_factor $correlation {25.0 25.0}] - 1.0}
} -result 0.0813333333

# F(50 ohm) = Fmin + Rn/Gs |Ys - Yopt|^2 = 1.6 + 22/0.02 (0.006^2 + 0.005^2) = 1.6671 before the term
test views-gate-added {the term adds to a two-port's own noise at 50 ohm} -match close -body {
    set parameters [dict create fmin 1.6 rn 22.0 yopt {0.014 -0.005}]
    set with [views::with_gate $parameters [noise::gate_resistance 48 5 0.15 80] 290.0 4.0]
    expr {pow(10.0, [views::nf_50ohm $with] / 10.0)}
} -result 1.7151

test views-gate-config {Rg from the noise bench's post line} -match close -body {
    views::gate_resistance [makeFile {post = "tclsh measure/nfpost.tcl fingers 80 finger_w 5 finger_l 0.15 sheet 48"} gate_config.toml]
} -result 1.6666667

test views-gate-missing {a configuration without the noise bench's post line fails} -body {
    views::gate_resistance [makeFile {command = "tclsh benches/views.tcl"} no_gate_config.toml]
} -returnCodes error -match glob -result {*no post line of the noise bench}

test views-gate-garbled {a garbled sheet resistance fails} -body {
    views::gate_resistance [makeFile {post = "tclsh measure/nfpost.tcl fingers 80 finger_w 5 finger_l 0.15 sheet 4O"} garbled_config.toml]
} -returnCodes error -match glob -result {*sheet '4O' is not a positive number}

set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
