package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure cascade.tcl]
source [file join $root measure rawfile.tcl]
source [file join $root measure touchstone.tcl]

tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc case {name} { file join $::here cases $name }

customMatch close {apply {{expected actual} {
    foreach e $expected a $actual {
        if {$a eq "" || abs($e - $a) > 1e-6 * max(1.0, abs($e))} { return 0 }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

customMatch close4 {apply {{expected actual} {
    foreach e $expected a $actual {
        if {$a eq "" || abs($e - $a) > 1e-4 * max(1.0, abs($e))} { return 0 }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}}}

# F = Fmin + Rn/Gs |Ys - Yopt|^2, written out here so the cases do not lean on the code under test
proc classical {fmin rn yopt ys} {
    expr {$fmin + $rn / [lindex $ys 0] * [cx::abs [cx::sub $ys $yopt]] ** 2}
}

proc flat {parameters} {
    concat [dict get $parameters fmin] [dict get $parameters rn] [dict get $parameters yopt]
}

set two_kt0 [expr {2.0 * $noise::boltzmann * $noise::t0}]

# Round trip and the source at Yopt

test cascade-roundtrip {Fmin, Rn and Yopt come back from their correlation matrix} -match close -body {
    flat [cascade::parameters [cascade::correlation 1.6 22.0 {0.014 -0.005}]]
} -result {1.6 22.0 0.014 -0.005}

test cascade-at-yopt {a source at Yopt sees Fmin, one elsewhere sees Lane's form} -match close -body {
    set ca [cascade::correlation 1.6 22.0 {0.014 -0.005}]
    list [cascade::noise_factor $ca [cx::div {1.0 0.0} {0.014 -0.005}]] \
        [cascade::noise_factor $ca {30.0 20.0}] \
        [classical 1.6 22.0 {0.014 -0.005} [cx::div {1.0 0.0} {30.0 20.0}]]
} -result {1.6 1.78135333 1.78135333}

test cascade-chain-series {a series impedance Z has the chain matrix [[1, Z], [0, 1]]} -match close -body {
    set z {20.0 35.0}
    set denominator [cx::add $z {100.0 0.0}]
    set s11 [cx::div $z $denominator]
    set s21 [cx::div {100.0 0.0} $denominator]
    concat {*}[cascade::chain_from_s $s11 $s21 $s21 $s11 50.0]
} -result {1.0 0.0 20.0 35.0 0.0 0.0 1.0 0.0}

test cascade-chain-shunt {a shunt admittance Y has the chain matrix [[1, 0], [Y, 1]]} -match close -body {
    set y {0.004 -0.01}
    set y50 [cx::mul $y {50.0 0.0}]
    set denominator [cx::add $y50 {2.0 0.0}]
    set s11 [cx::div [cx::mul {-1.0 0.0} $y50] $denominator]
    set s21 [cx::div {2.0 0.0} $denominator]
    concat {*}[cascade::chain_from_s $s11 $s21 $s21 $s11 50.0]
} -result {1.0 0.0 0.0 0.0 0.004 -0.01 1.0 0.0}

# Matched 3 dB pi attenuator, its correlation matrix in closed form from its own thermal noise:
# CA = 2kT [[R a, a^2 - 1], [a^2 - 1, a G (2 + R G)]] with a = 1 + R G, G each shunt, R the series arm

proc attenuator {loss_db temp_k} {
    set k [expr {pow(10.0, $loss_db / 20.0)}]
    set g [expr {($k - 1.0) / (50.0 * ($k + 1.0))}]
    set r [expr {50.0 * ($k * $k - 1.0) / (2.0 * $k)}]
    set a [expr {1.0 + $r * $g}]
    set scale [expr {2.0 * $::noise::boltzmann * $temp_k}]
    list [cx::make [expr {$scale * $r * $a}]] [cx::make [expr {$scale * ($a * $a - 1.0)}]] \
        [cx::make [expr {$scale * ($a * $a - 1.0)}]] [cx::make [expr {$scale * $a * $g * (2.0 + $r * $g)}]]
}

test cascade-attenuator {a matched 3 dB attenuator at 290 K has F equal to its loss, 1.9952623} -match close -body {
    cascade::noise_factor [attenuator 3.0 290.0] {50.0 0.0}
} -result {1.99526231}

test cascade-attenuator-db {the same in dB} -match close -body {
    noise::db [cascade::noise_factor [attenuator 3.0 290.0] {50.0 0.0}]
} -result {3.0}

test cascade-attenuator-hot {at 358.15 K it reads 1 + (L - 1) T/T0} -match close -body {
    cascade::noise_factor [attenuator 3.0 358.15] {50.0 0.0}
} -result [expr {1.0 + (pow(10.0, 0.3) - 1.0) * 358.15 / 290.0}]

test cascade-attenuator-pair {two matched 3 dB attenuators in cascade read 6 dB} -match close -body {
    set k [expr {pow(10.0, 3.0 / 20.0)}]
    set s21 [cx::make [expr {1.0 / $k}]]
    set a1 [cascade::chain_from_s {0.0 0.0} $s21 $s21 {0.0 0.0} 50.0]
    noise::db [cascade::noise_factor [cascade::join [attenuator 3.0 290.0] $a1 [attenuator 3.0 290.0]] {50.0 0.0}]
} -result {6.0}

# Lossless networks ahead of a stage keep Fmin and move Yopt

test cascade-lossless-shunt {a shunt 5 mS susceptance ahead: Fmin and Rn kept, Bopt less 5 mS} -match close -body {
    set stage [cascade::correlation 1.6 22.0 {0.014 -0.005}]
    set ahead [cascade::shunt_admittance {0.0 0.005}]
    flat [cascade::parameters [cascade::join [list {0 0} {0 0} {0 0} {0 0}] $ahead $stage]]
} -result {1.6 22.0 0.014 -0.010}

test cascade-lossless-series {a series +30 ohm reactance ahead: Fmin kept, Zopt less j30} -match close -body {
    set yopt {0.014 -0.005}
    set stage [cascade::correlation 1.6 22.0 $yopt]
    set ahead [cascade::series_impedance {0.0 30.0}]
    set moved [cascade::parameters [cascade::join [list {0 0} {0 0} {0 0} {0 0}] $ahead $stage]]
    concat [dict get $moved fmin] [dict get $moved yopt]
} -result [concat 1.6 [cx::div {1.0 0.0} [cx::sub [cx::div {1.0 0.0} {0.014 -0.005}] {0.0 30.0}]]]

test cascade-lossless-line {a quarter-wave 50 ohm line ahead keeps Fmin} -match close -body {
    set stage [cascade::correlation 1.6 22.0 {0.014 -0.005}]
    set line [cascade::chain_from_s {0.0 0.0} {0.0 -1.0} {0.0 -1.0} {0.0 0.0} 50.0]
    dict get [cascade::parameters [cascade::join [list {0 0} {0 0} {0 0} {0 0}] $line $stage]] fmin
} -result {1.6}

# Friis, F = F1 + (F2 - 1)/G1, with G1 the first stage's available gain

set stage_a {fmin 1.4 rn 15.0 yopt {0.016 0.003} s21 {4.0 0.0}}
set stage_b {fmin 2.5 rn 40.0 yopt {0.03 -0.01} s21 {0.0 2.0}}

proc matched_pair {first second} {
    set ca1 [cascade::correlation [dict get $first fmin] [dict get $first rn] [dict get $first yopt]]
    set ca2 [cascade::correlation [dict get $second fmin] [dict get $second rn] [dict get $second yopt]]
    set a1 [cascade::chain_from_s {0.0 0.0} [dict get $first s21] {0.0 0.0} {0.0 0.0} 50.0]
    cascade::noise_factor [cascade::join $ca1 $a1 $ca2] {50.0 0.0}
}

proc friis_matched {first second} {
    set f1 [classical [dict get $first fmin] [dict get $first rn] [dict get $first yopt] {0.02 0.0}]
    set f2 [classical [dict get $second fmin] [dict get $second rn] [dict get $second yopt] {0.02 0.0}]
    expr {$f1 + ($f2 - 1.0) / [cx::abs [dict get $first s21]] ** 2}
}

test cascade-friis-ab {matched unilateral stages, 12 dB stage first} -match close -body {
    matched_pair $stage_a $stage_b
} -result [friis_matched $stage_a $stage_b]

test cascade-friis-ba {the same stages, 6 dB stage first} -match close -body {
    matched_pair $stage_b $stage_a
} -result [friis_matched $stage_b $stage_a]

test cascade-friis-order {the two orders differ as Friis gives, 3.0046875 against 1.5375} -match close -body {
    expr {[matched_pair $stage_b $stage_a] - [matched_pair $stage_a $stage_b]}
} -result {1.4671875}

test cascade-friis-general {a mismatched, non-unilateral first stage: F2 at its output impedance over its available gain} -match close -body {
    set s11 [cx::polar 0.3 40]
    set s21 [cx::polar 3.5 -120]
    set s12 [cx::polar 0.05 30]
    set s22 [cx::polar 0.4 -60]
    set ca1 [cascade::correlation 1.4 15.0 {0.016 0.003}]
    set ca2 [cascade::correlation 2.5 40.0 {0.03 -0.01}]
    cascade::noise_factor [cascade::join $ca1 [cascade::chain_from_s $s11 $s21 $s12 $s22 50.0] $ca2] {50.0 0.0}
} -result [apply {{} {
    set s21 [cx::polar 3.5 -120]
    set s22 [cx::polar 0.4 -60]
    set available [expr {[cx::abs $s21] ** 2 / (1.0 - [cx::abs $s22] ** 2)}]
    set yout [cx::div [cx::sub {1.0 0.0} $s22] [cx::mul {50.0 0.0} [cx::add {1.0 0.0} $s22]]]
    expr {[classical 1.4 15.0 {0.016 0.003} {0.02 0.0}] + ([classical 2.5 40.0 {0.03 -0.01} $yout] - 1.0) / $available}
}}]

# Noise-parameter fit from exact numbers

set fit_sources {
    {50 1e-15 1e-6} {25 1e-15 1e-6} {100 1e-15 1e-6} {50 5e-9 1e-6}
    {50 1e-15 1e-12} {25 1e-15 3e-12} {100 3e-9 1e-6}
}

proc exact_samples {fmin rn yopt freq} {
    set samples {}
    foreach source $::fit_sources {
        set ys [cx::div {1.0 0.0} [cascade::source_impedance {*}$source $freq]]
        lappend samples [list $ys [classical $fmin $rn $yopt $ys]]
    }
    return $samples
}

test fit-exact-2g {seven sources at 2 GHz give back Fmin 1.35, Rn 18 ohm, Yopt 17 - j6 mS} -match close -body {
    flat [cascade::fit [exact_samples 1.35 18.0 {0.017 -0.006} 2e9]]
} -result {1.35 18.0 0.017 -0.006}

test fit-exact-4g2 {and at 4.2 GHz with Yopt 25 + j9 mS} -match close -body {
    flat [cascade::fit [exact_samples 1.8 9.0 {0.025 0.009} 4.2e9]]
} -result {1.8 9.0 0.025 0.009}

test fit-exact-four {four sources are enough} -match close -body {
    flat [cascade::fit [lrange [exact_samples 1.35 18.0 {0.017 -0.006} 2e9] 2 5]]
} -result {1.35 18.0 0.017 -0.006}

test fit-condition {the source set stays well conditioned from 0.7 to 4.2 GHz} -body {
    set worst 0.0
    foreach freq {0.7e9 1e9 2e9 3e9 4.2e9} {
        set worst [expr {max($worst, [dict get [cascade::fit [exact_samples 1.35 18.0 {0.017 -0.006} $freq]] condition])}]
    }
    expr {$worst < 15.0}
} -result 1

# Fits that must fail

test fit-three {three sources are refused} -body {
    cascade::fit [lrange [exact_samples 1.35 18.0 {0.017 -0.006} 2e9] 0 2]
} -returnCodes error -result {noise fit: 3 source admittances, at least 4 are needed}

test fit-equal {five equal source admittances are singular} -body {
    set sample [lindex [exact_samples 1.35 18.0 {0.017 -0.006} 2e9] 0]
    cascade::fit [lrepeat 5 $sample]
} -returnCodes error -match glob -result {noise fit: singular*}

test fit-alike {sources within 0.1 % of each other are ill-conditioned} -body {
    set samples {}
    foreach r {50.0 50.02 50.05 49.97 49.99} x {0.0 0.03 -0.02 0.01 -0.04} {
        set ys [cx::div {1.0 0.0} [list $r $x]]
        lappend samples [list $ys [classical 1.35 18.0 {0.017 -0.006} $ys]]
    }
    cascade::fit $samples
} -returnCodes error -match glob -result {noise fit: * over 1000, the source admittances are too alike}

test fit-garbled {a sample that is not a number fails} -body {
    set samples [exact_samples 1.35 18.0 {0.017 -0.006} 2e9]
    lset samples 3 1 2.O
    cascade::fit $samples
} -returnCodes error -match glob -result {noise fit: * is not a source admittance and a noise factor}

test fit-not-a-twoport {noise factors that no linear two-port gives fail on the residual} -body {
    set samples [exact_samples 1.35 18.0 {0.017 -0.006} 2e9]
    lset samples 4 1 [expr {[lindex $samples 4 1] * 1.05}]
    cascade::fit $samples
} -returnCodes error -match glob -result {noise fit: residual * of F over 0.0001*}

test fit-negative-conductance {a source with no positive conductance fails} -body {
    set samples [exact_samples 1.35 18.0 {0.017 -0.006} 2e9]
    lset samples 0 0 {-0.02 0.0}
    cascade::fit $samples
} -returnCodes error -result {noise fit: source conductance -0.02 S is not positive}

test fit-runs-missing {a missing .noise run fails} -body {
    cascade::fit_runs [list [rawfile::load [file join [temporaryDirectory] no_such_run.raw]]] $fit_sources
} -returnCodes error -match glob -result {couldn't open*no_such_run.raw*}

test fit-runs-count {runs and sources must pair up} -body {
    set raw [dict create names {frequency inoise_spectrum} values {frequency 1e9 inoise_spectrum 1e-9}]
    cascade::fit_runs [list $raw $raw $raw] $fit_sources
} -returnCodes error -result {noise fit: 3 runs for 7 sources}

# Noise-parameter fit on ngspice .noise of the resistor network, known in closed form

proc network_fit {name temp} {
    set folder [makeDirectory $name]
    set channel [open [case resistor_noise_parameters.sp]]
    set deck [string map [list ".temp 16.85" ".temp $temp"] [read $channel]]
    close $channel
    set path [makeFile $deck $name.sp $folder]
    exec sh -c "cd $folder && ngspice -b $path 2>&1"
    set raws {}
    foreach index {0 1 2 3 4 5 6} { lappend raws [rawfile::load [file join $folder fit_$index.raw]] }
    cascade::fit_runs $raws $::fit_sources
}

proc network_expected {temp_k} {
    set t [expr {$temp_k / 290.0}]
    list [expr {1.0 + 2.0 * $t * (sqrt(0.75) + 0.5)}] [expr {75.0 * $t}] [expr {1.0 / sqrt(7500.0)}] 0.0
}

test fit-network {series 50 ohm and shunt 100 ohm at 290 K: Fmin 3.7320508, Rn 75 ohm, Zopt 86.6 ohm, at every point} -constraints ngspice -match close4 -body {
    set values {}
    foreach pair [network_fit fit_network 16.85] { lappend values {*}[flat [lindex $pair 1]] }
    return $values
} -result [concat {*}[lrepeat 8 [network_expected 290.0]]]

test fit-network-hot {the same network at 85 C: Fmin and Rn scale by T/T0, Zopt stays} -constraints ngspice -match close4 -body {
    flat [lindex [network_fit fit_network_hot 85] 3 1]
} -result [network_expected 358.15]

# Touchstone noise section

test touchstone-noise {the noise section starts where the frequency falls back} -match close -body {
    set data [touchstone::read_s2p [case noisy_twoport.s2p]]
    concat [llength [dict get $data s]] {*}[dict get $data noise]
} -result {3 1.0 1.5 0.2 45.0 0.4 2.0 1.8 0.25 60.0 0.35}

test touchstone-noise-parameters {a noise row gives Fmin, Rn in ohm and Yopt} -match close -body {
    set row [lindex [dict get [touchstone::read_s2p [case noisy_twoport.s2p]] noise] 0]
    flat [touchstone::noise_parameters $row 50.0]
} -result [concat [expr {pow(10.0, 0.15)}] 20.0 \
    [cx::div [cx::sub {1.0 0.0} [cx::polar 0.2 45.0]] [cx::mul {50.0 0.0} [cx::add {1.0 0.0} [cx::polar 0.2 45.0]]]]]

test touchstone-noise-roundtrip {a noise row made from its own parameters is the same row} -match close -body {
    set row [lindex [dict get [touchstone::read_s2p [case noisy_twoport.s2p]] noise] 1]
    touchstone::noise_row_from 2.0 [touchstone::noise_parameters $row 50.0] 50.0
} -result {2.0 1.8 0.25 60.0 0.35}

test touchstone-noise-write {a written file reads back with its noise rows} -match close -body {
    set data [touchstone::read_s2p [case noisy_twoport.s2p]]
    set path [makeFile {} written_noisy.s2p]
    touchstone::write_s2p $path 50.0 [dict get $data freq_ghz] [dict get $data s] [dict get $data noise] "written back"
    set again [touchstone::read_s2p $path]
    concat [lindex [dict get $again s] 2 1] {*}[dict get $again noise]
} -result [concat [cx::polar 2.5 -150] 1.0 1.5 0.2 45.0 0.4 2.0 1.8 0.25 60.0 0.35]

test touchstone-plain {a file without noise has an empty noise list} -body {
    dict get [touchstone::read_s2p [case attenuator_3db_ma.s2p]] noise
} -result {}

test touchstone-noise-truncated {a noise line cut short fails and names its line} -body {
    touchstone::read_s2p [case noisy_truncated.s2p]
} -returnCodes error -match glob -result {*noisy_truncated.s2p:7: a noise line holds 5 numbers, not 4}

test touchstone-noise-garbled {a garbled number in the noise section fails and names its line} -body {
    touchstone::read_s2p [case noisy_garbled.s2p]
} -returnCodes error -match glob -result {*noisy_garbled.s2p:7: '0.2S' is not a number}

test touchstone-falling-s {S-parameter lines after a fall in frequency are no noise section} -body {
    set path [makeFile "# GHz S RI R 50\n2 0 0 1 0 1 0 0 0\n1 0 0 1 0 1 0 0 0\n" falling.s2p]
    touchstone::read_s2p $path
} -returnCodes error -match glob -result {*falling.s2p:3: a noise line holds 5 numbers, not 9}

cleanupTests
