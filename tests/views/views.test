package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root measure touchstone.tcl]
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
proc view {corner} {
    set path [file join $::root build views lna_$corner.s2p]
    if {![file exists $path]} { error "$path is missing: run make views first" }
    touchstone::read_s2p $path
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

# The model card of a corner, loaded with the compiled model in plain ngspice: S21 at 2.4 GHz in dB
proc model_s21_db {corner} {
    set card [file join $::root build views lna_${corner}_model.spice]
    set osdi [file join $::root build views lna.osdi]
    foreach path [list $card $osdi] {
        if {![file exists $path]} { error "$path is missing: run make views first" }
    }
    set deck [makeFile "Model view at $corner
.include $card
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Ndut in out 0 lna_fit
.control
pre_osdi $osdi
sp lin 3 2.3e9 2.5e9
let s21 = db(S_2_1)
let s21_mid = s21\[1\]
echo \"model_s21_db = \$&s21_mid\"
.endc
.end
" model_view_$corner.sp]
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^model_s21_db = (\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "no S21 from the model at $corner: [string range $log end-400 end]"
    }
    return $value
}

foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
    test views-model-$corner "lna_${corner}_model.spice with lna.osdi: S21 at 2.4 GHz within 0.5 dB of lna_$corner.s2p" -body {
        set difference [expr {[model_s21_db $corner] - [view_s21_db [view $corner] 2.4]}]
        expr {abs($difference) <= 0.5 ? "agrees" : "differs by [format %.3f $difference] dB"}
    } -result agrees
}

set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
