package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure touchstone.tcl]
source [file join $root measure stability.tcl]
source [file join $root measure noise.tcl]
source [file join $root measure compression.tcl]
source [file join $root measure rawfile.tcl]

tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc case {name} { file join $::here cases $name }

proc worst_of {name} { stability::worst [touchstone::read_s2p [case $name]] }

customMatch close {apply {{expected actual} {
    foreach e $expected a $actual {
        if {$a eq "" || abs($e - $a) > 1e-6 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}}}

# Touchstone reading

test touchstone-ma {magnitude and angle} -match close -body {
    set data [touchstone::read_s2p [case attenuator_3db_ma.s2p]]
    concat [dict get $data z0] [dict get $data freq_ghz] [lindex [dict get $data s] 0 1]
} -result {50 1.0 2.0 0.70710678 0.0}

test touchstone-ri {real and imaginary} -match close -body {
    lindex [dict get [touchstone::read_s2p [case attenuator_3db_ri.s2p]] s] 0 1
} -result {0.0 -0.70710678}

test touchstone-db-mhz {dB and degrees in MHz, a point over two lines} -match close -body {
    set data [touchstone::read_s2p [case attenuator_3db_db.s2p]]
    concat [dict get $data freq_ghz] [lindex [dict get $data s] 0 2]
} -result {1.0 0.5 0.5}

test touchstone-truncated {a point cut short fails and names its line} -body {
    touchstone::read_s2p [case truncated.s2p]
} -returnCodes error -match glob -result {*truncated.s2p:3: point cut short (6 of 9 numbers)}

test touchstone-garbled {a garbled number fails and names its line} -body {
    touchstone::read_s2p [case garbled.s2p]
} -returnCodes error -match glob -result {*garbled.s2p:3: '2.O' is not a number}

test touchstone-missing {a missing file fails} -body {
    touchstone::read_s2p [case no_such_file.s2p]
} -returnCodes error -match glob -result {couldn't open*}

# Rollett K and delta

test stability-attenuator {matched 3 dB attenuator: K = 1.25, |delta| = 0.5} -match close -body {
    set worst [worst_of attenuator_3db_ma.s2p]
    list [dict get $worst k_min] [dict get $worst delta_max]
} -result {1.25 0.5}

test stability-attenuator-line {the same attenuator behind a line keeps K and |delta|} -match close -body {
    set worst [worst_of attenuator_3db_ri.s2p]
    list [dict get $worst k_min] [dict get $worst delta_max]
} -result {1.25 0.5}

test stability-complex {S11 = S22 = 0.5j: delta is -0.45, not +0.05} -match close -body {
    set j5 [cx::make 0 0.5]
    list [stability::rollett_k $j5 {1 0} {0.2 0} $j5] \
        [cx::abs [stability::delta $j5 {1 0} {0.2 0} $j5]]
} -result {1.75625 0.45}

test stability-stable {stable two-port} -match close -body {
    stability::rollett_k {0.2 0} {2 0} {0.05 0} {0.3 0}
} -result {4.358}

test stability-unstable {unstable two-port} -match close -body {
    stability::rollett_k {0.9 0} {3 0} {0.3 0} {0.9 0}
} -result {-0.339944444}

test stability-worst-last {worst K last, worst delta first} -match close -body {
    set worst [worst_of stable_then_unstable.s2p]
    list [dict get $worst k_min] [dict get $worst k_freq_ghz] \
        [dict get $worst delta_max] [dict get $worst delta_freq_ghz]
} -result {-0.339944444 3.0 0.45 1.0}

test stability-worst-first {worst K first, worst delta last} -match close -body {
    set worst [worst_of unstable_then_stable.s2p]
    list [dict get $worst k_min] [dict get $worst k_freq_ghz] \
        [dict get $worst delta_max] [dict get $worst delta_freq_ghz]
} -result {-0.339944444 1.0 0.45 3.0}

test stability-no-feedback {S12 S21 of zero has no K} -body {
    stability::rollett_k {0.2 0} {0 0} {0 0} {0.3 0}
} -returnCodes error -result {S12 S21 is zero, so K is unbounded}

# Noise figure

test noise-source-only {a noiseless two-port reads 0 dB} -match close -body {
    noise::db [noise::factor 0.0 50]
} -result {0.0}

test noise-double {added noise equal to the source's at 290 K is 3.0103 dB} -match close -body {
    noise::db [noise::factor [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}] 50]
} -result {3.01029996}

test noise-rs {the same added noise behind a 25 ohm source counts twice as much} -match close -body {
    noise::factor [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}] 25
} -result {3.0}

test noise-gate-resistance {40 fingers of 5 um by 0.15 um at 48 ohm/sq, both ends contacted} -match close -body {
    noise::gate_resistance 48 5 0.15 40
} -result {3.33333333}

test noise-gate-term {3.33 ohm at 290 K behind a gain of 3.5 adds 0.0666 x (5.5/4.5)^2} -match close -body {
    noise::gate_resistance_term 3.33333333 50 290 3.5
} -result {0.0995885}

test noise-interpolate {linear between points} -match close -body {
    table::at {{1 10} {2 20} {4 0}} 3
} -result {10}

test noise-outside {a point outside the sweep fails} -body {
    table::at {{1 10} {2 20}} 3
} -returnCodes error -result {3 lies outside the sweep}

test noise-attenuator {ngspice .noise on a matched 3 dB attenuator reads 3.0 dB within 0.05 dB} -constraints ngspice -body {
    set folder [makeDirectory attenuator_noise]
    set log [exec sh -c "cd $folder && ngspice -b [case attenuator_noise.sp] 2>&1"]
    set output [exec tclsh [file join $root measure nfpost.tcl] folder $folder gate_term 0 lm_short 0]
    regexp {nf_max_db = (\S+)} $output -> worst
    regexp {nf_2g_db = (\S+)} $output -> at_2g
    expr {abs($worst - 3.0) <= 0.05 && abs($at_2g - 3.0) <= 0.05}
} -result 1

test noise-attenuator-hot {the same attenuator at 85 C reads 1 + (L - 1) T/T0, 3.478 dB} -constraints ngspice -body {
    set folder [makeDirectory attenuator_noise_hot]
    set channel [open [case attenuator_noise.sp]]
    set deck [string map {".temp 16.85" ".temp 85"} [read $channel]]
    close $channel
    set path [makeFile $deck attenuator_noise_hot.sp $folder]
    exec sh -c "cd $folder && ngspice -b $path 2>&1"
    set output [exec tclsh [file join $root measure nfpost.tcl] folder $folder gate_term 0 lm_short 0]
    regexp {nf_max_db = (\S+)} $output -> worst
    expr {abs($worst - 10 * log10(1 + (pow(10, 0.3) - 1) * 358.15 / 290)) <= 0.01}
} -result 1

test noise-post-missing {the post fails when the shorted-inductor run is missing} -constraints ngspice -body {
    set folder [makeDirectory attenuator_noise_alone]
    exec sh -c "cd $folder && ngspice -b [case attenuator_noise.sp] 2>&1"
    exec tclsh [file join $root measure nfpost.tcl] folder $folder gate_term 0
} -returnCodes error -match glob -result {*inoise_lm_short.txt*}

test noise-post-fingers {the gate term without a finger count is refused} -body {
    exec tclsh [file join $root measure nfpost.tcl] folder [pwd]
} -returnCodes error -match glob -result {*needs M1's finger count*}

test noise-garbled {an unparsed noise line fails} -body {
    set path [makeFile "7e8 1e-9\n8e8 x\n" garbled_noise.txt]
    table::read_wrdata $path
} -returnCodes error -match glob -result {*garbled_noise.txt:2: *}

# Noise budget

proc budget_run {name} {
    set folder [makeDirectory $name]
    exec sh -c "cd $folder && ngspice -b [case two_resistor_noise.sp] 2>&1"
    return $folder
}

proc budget_shares {folder args} {
    set output [exec tclsh [file join $::root measure budgetpost.tcl] folder $folder {*}$args]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] { lappend figures $name $value }
    return $figures
}

test budget-two-resistors {series 50 ohm and shunt 100 ohm behind 50 ohm: shares 1 and 2, F - 1 = 3} -constraints ngspice -match close -body {
    set figures [budget_shares [budget_run budget_two] group series rseries group shunt rshunt]
    dict with figures { list $share_series_2g $share_shunt_2g $share_rest_2g $f_minus_1_4g2 $budget_error_pct }
} -result {1.0 2.0 0.0 3.0 0.0}

test budget-order {the groups named the other way round keep their shares} -constraints ngspice -match close -body {
    set figures [budget_shares [budget_run budget_reversed] group shunt rshunt group series rseries]
    dict with figures { list $share_series_4g2 $share_shunt_4g2 }
} -result {1.0 2.0}

test budget-rest {a device that no group takes lands in the rest} -constraints ngspice -match close -body {
    set figures [budget_shares [budget_run budget_rest] group series rseries]
    dict with figures { list $share_series_2g $share_rest_2g }
} -result {1.0 2.0}

test budget-empty-group {a group that takes no device fails} -constraints ngspice -body {
    budget_shares [budget_run budget_empty] group series rseries group feeds "*.xbias.*"
} -returnCodes error -match glob -result {*group feeds*takes no device*}

test budget-missing {a missing raw file fails} -body {
    budget_shares [makeDirectory budget_missing] group series rseries
} -returnCodes error -match glob -result {*budget.raw*}

test rawfile-cut-short {a raw file cut inside a point fails} -body {
    set path [makeFile "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e9\n\t2e-9\n 1\t2e9\n" cut.raw]
    rawfile::load $path
} -returnCodes error -match glob -result {*cut short*}

test rawfile-garbled {a garbled value fails and names its line} -body {
    set path [makeFile "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e9\n\t2e-9x\n" garbled.raw]
    rawfile::load $path
} -returnCodes error -match glob -result {*garbled.raw:10: *}

test rawfile-complex {a complex plot is refused} -body {
    set path [makeFile "Title: t\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e9,0\n" complex.raw]
    rawfile::load $path
} -returnCodes error -match glob -result {*only real plots*}

# Compression

test compression-interpolated {1 dB below the first step, between -24 and -22 dBm} -match close -body {
    compression::ip1db {{-30 20.0} {-28 20.0} {-26 19.8} {-24 19.5} {-22 18.8} {-20 17.0}}
} -result {-22.5714286}

test compression-expanding {gain that rises first still counts from the first step} -match close -body {
    compression::ip1db {{-30 20.0} {-28 20.4} {-26 19.5} {-24 18.0}}
} -result {-25.3333333}

test compression-never {a staircase that never compresses has no point} -body {
    compression::ip1db {{-30 20.0} {-28 20.0} {-26 19.9}}
} -returnCodes error -match glob -result {gain never fell 1 dB below 20.00 dB*}

test compression-order {input power must rise} -body {
    compression::ip1db {{-30 20.0} {-32 20.0} {-26 18.0}}
} -returnCodes error -result {input power does not rise at -32 dBm}

cleanupTests
