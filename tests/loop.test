package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure loop.tcl]

# Two-pole loop A0 / ((1 + jf/p1)(1 + jf/p2)), sampled 100 points a decade from 1 Hz to 10 GHz
proc two_pole {a0 p1 p2 {sign 1}} {
    set gain {}
    set phase {}
    for {set i 0} {$i <= 1000} {incr i} {
        set f [expr {pow(10.0, $i / 100.0)}]
        set magnitude [expr {$a0 / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        set angle [expr {-(atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
        if {$sign < 0} { set angle [expr {$angle + 180.0}] }
        lappend gain [list $f [expr {20.0 * log10($magnitude)}]]
        lappend phase [list $f $angle]
    }
    list $gain $phase
}

# Unity-gain frequency and margin in closed form
proc two_pole_answer {a0 p1 p2} {
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set f [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
}

proc within {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance * abs($expected)}
}

test loop-two-pole-wide {poles at 1 kHz and 1 GHz, gain 1000: margin near 90 deg} -body {
    set result [loop::margin {*}[two_pole 1000.0 1e3 1e9]]
    lassign [two_pole_answer 1000.0 1e3 1e9] f pm
    list [within $f [dict get $result unity_hz] 0.002] [within $pm [dict get $result margin_deg] 0.005] \
        [within 60.0 [dict get $result dc_gain_db] 1e-6]
} -result {1 1 1}

test loop-two-pole-close {poles at 100 kHz and 50 MHz, gain 1000: margin near 39 deg} -body {
    set result [loop::margin {*}[two_pole 1000.0 1e5 5e7]]
    lassign [two_pole_answer 1000.0 1e5 5e7] f pm
    list [format %.0f $pm] [within $f [dict get $result unity_hz] 0.002] [within $pm [dict get $result margin_deg] 0.005]
} -result {39 1 1}

test loop-positive-feedback {a return ratio that starts at 180 deg is refused} -body {
    loop::margin {*}[two_pole 1000.0 1e3 1e9 -1]
} -returnCodes error -match glob -result {*not negative feedback*}

test loop-never-unity {gain that never falls to 0 dB has no margin} -body {
    loop::margin {{1e3 20} {1e4 10} {1e5 5}} {{1e3 0} {1e4 -45} {1e5 -90}}
} -returnCodes error -match glob -result {*stays above 0 dB*}

test loop-no-gain {a loop with no gain at the first point is refused} -body {
    loop::margin {{1e3 -3} {1e4 -10}} {{1e3 0} {1e4 -45}}
} -returnCodes error -match glob -result {*no loop gain*}

test loop-mismatched {gain and phase on other frequencies fail} -body {
    loop::margin {{1e3 20} {1e4 -10}} {{1e3 0} {2e4 -45}}
} -returnCodes error -match glob -result {*differ in frequency*}

test loop-garbled {a garbled sweep file fails} -body {
    set path [makeFile "1e3 20\n1e4 x\n" garbled_loop.txt]
    table::read_wrdata $path
} -returnCodes error -match glob -result {*is not a pair of numbers*}

test loop-missing {a missing sweep file fails} -body {
    table::read_wrdata [file join [temporaryDirectory] no_such_loop.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
