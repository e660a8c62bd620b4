package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure model_library.tcl]

tcltest::testConstraint simulators [expr {[auto_execok ngspice] ne "" && [auto_execok openvaf] ne ""}]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}

# S = (Y0 - Y)(Y0 + Y)^-1 for a 2x2 two-port
proc y_to_s {y11 y12 y21 y22} {
    set port {0.02 0.0}
    set a11 [cx::sub $port $y11]
    set a12 [cx::sub {0.0 0.0} $y12]
    set a21 [cx::sub {0.0 0.0} $y21]
    set a22 [cx::sub $port $y22]
    set b11 [cx::add $port $y11]
    set b22 [cx::add $port $y22]
    set det [cx::sub [cx::mul $b11 $b22] [cx::mul $y12 $y21]]
    set i11 [cx::div $b22 $det]
    set i12 [cx::div [cx::sub {0.0 0.0} $y12] $det]
    set i21 [cx::div [cx::sub {0.0 0.0} $y21] $det]
    set i22 [cx::div $b11 $det]
    list [cx::add [cx::mul $a11 $i11] [cx::mul $a12 $i21]] [cx::add [cx::mul $a11 $i12] [cx::mul $a12 $i22]] \
        [cx::add [cx::mul $a21 $i11] [cx::mul $a22 $i21]] [cx::add [cx::mul $a21 $i12] [cx::mul $a22 $i22]]
}

# Forward and reverse runs of a model two-port from 0.5 to 6 GHz (0.7 to 4.2 GHz in bypass), as
# ngspice's wrdata writes them
proc write_runs {params prefix {equations modelfit::model_y}} {
    set forward ""
    set reverse ""
    lassign [expr {$equations eq "modelfit::bypass_y" ? {0.7e9 36} : {0.5e9 56}}] start count
    for {set k 0} {$k < $count} {incr k} {
        set freq [expr {$start + 0.1e9 * $k}]
        lassign [y_to_s {*}[$equations $params $freq]] s11 s12 s21 s22
        set v1f [cx::mul {0.5 0.0} [cx::add $s11 {1.0 0.0}]]
        set v2f [cx::mul {0.5 0.0} $s21]
        set v1r [cx::mul {0.5 0.0} $s12]
        set v2r [cx::mul {0.5 0.0} [cx::add $s22 {1.0 0.0}]]
        append forward [format "%.9e %.9e %.9e %.9e %.9e %.9e\n" $freq {*}$v1f $freq {*}$v2f]
        append reverse [format "%.9e %.9e %.9e %.9e %.9e %.9e\n" $freq {*}$v1r $freq {*}$v2r]
    }
    list [makeFile $forward ${prefix}_forward.txt] [makeFile $reverse ${prefix}_reverse.txt]
}

proc fit_runs {params prefix} {
    lassign [write_runs $params $prefix] forward reverse
    modelfit::small_signal [modelfit::twoport [modelfit::read_sweep $forward] [modelfit::read_sweep $reverse]]
}

# Parameters that differ from their true values by more than the tolerance
proc misfits {found expected tolerance} {
    set wrong {}
    dict for {name value} $expected {
        if {![near [dict get $found $name] $value $tolerance]} {
            lappend wrong $name [dict get $found $name]
        }
    }
    return $wrong
}

set typical [dict create \
    c_series_in 14.5e-12 g_in 4.1e-3 g_in_rolloff 23.8e-3 f_in_rolloff 3.2e9 c_in 0.77e-12 \
    c_series_out 20.8e-12 g_out 29.6e-3 g_out_rolloff -12.3e-3 f_out_rolloff 10.1e9 c_out 0.27e-12 \
    g_reverse -1.53e-4 c_reverse -4.2e-15 \
    y_forward -0.337 f_highpass 238e6 f_pole1 3.71e9 f_pole2 9.77e9]

# Small-signal fit

test model-fit-recovers {a synthetic two-port gives back its own parameters within 2 %} -body {
    misfits [fit_runs $typical typical] $typical 0.02
} -result {}

test model-fit-signs {a non-inverting forward path and a positive feedthrough keep their signs} -body {
    set flipped [dict merge $typical {y_forward 0.21 g_reverse 2.0e-4 c_reverse 6.0e-15 f_pole1 2.5e9}]
    misfits [fit_runs $flipped flipped] $flipped 0.02
} -result {}

test model-fit-s21 {the fitted model's S21 at 2.4 GHz agrees with the synthetic one within 0.01 dB} -body {
    set found [fit_runs $typical s21]
    set fitted [modelfit::db [modelfit::s21 {*}[modelfit::model_y $found 2.4e9]]]
    set true [modelfit::db [modelfit::s21 {*}[modelfit::model_y $typical 2.4e9]]]
    expr {abs($fitted - $true) < 0.01}
} -result 1

# Bypass network, with the values of a fit at tt

set bypass [dict create bypass_r_series 36.7 \
    bypass_g_in 2.61e-3 bypass_c_in 0.591e-12 bypass_c_in_branch 0.452e-12 bypass_r_in_branch 716.0 \
    bypass_g_out 0.905e-3 bypass_c_out 0.559e-12 bypass_c_out_branch 0.263e-12 bypass_r_out_branch 139.0]

proc fit_bypass_runs {params prefix} {
    lassign [write_runs $params $prefix modelfit::bypass_y] forward reverse
    modelfit::bypass_fit [modelfit::twoport [modelfit::read_sweep $forward] [modelfit::read_sweep $reverse]]
}

test model-bypass-recovers {a synthetic bypass network gives back its own parameters within 2 %} -body {
    misfits [fit_bypass_runs $bypass bypass] $bypass 0.02
} -result {}

# A series 50 ohm alone between 50 ohm ports passes 2/3 of the wave, -3.5218 dB
test model-bypass-series {S21 of the series resistance alone} -body {
    set series [dict merge $bypass {bypass_g_in 0.0 bypass_c_in 0.0 bypass_c_in_branch 0.0 bypass_g_out 0.0
        bypass_c_out 0.0 bypass_c_out_branch 0.0 bypass_r_series 50.0}]
    near [modelfit::db [modelfit::s21 {*}[modelfit::bypass_y $series 2.4e9]]] [expr {20.0 * log10(2.0 / 3.0)}] 1e-9
} -result 1

test model-bypass-not-passive {an arm whose conductance is negative everywhere fails} -body {
    set arm {}
    foreach freq {1e9 2e9 3e9 4e9} { lappend arm [list $freq [list -1e-3 [expr {6.283e-12 * $freq}]]] }
    modelfit::arm_fit $arm rfin
} -returnCodes error -match glob -result {the bypass arm at rfin fits with a negative element at every time constant}

test model-bypass-no-series {a sweep whose transfer admittance has the wrong sign fails} -body {
    set points {}
    foreach freq {1e9 2e9 3e9 4e9} { lappend points [list $freq {0.03 0.0} {0.02 0.0} {0.02 0.0} {0.03 0.0}] }
    modelfit::bypass_fit $points
} -returnCodes error -match glob -result {the bypass sweep gives no series conductance*}

test model-bypass-missing {a folder without the bypass sweeps fails} -body {
    modelfit::read_twoport [file join [temporaryDirectory] no_such_folder] bypass_
} -returnCodes error -match glob -result {couldn't open*bypass_forward.txt*}

# The compiled model in bypass against the equations, in ngspice: S21 at 2.4 GHz, and the noise figure
# of a lone series 50 ohm at 290 K between 50 ohm ports, which is 1 + R/Rs = 2, 3.0103 dB
proc simulate_bypass {params name} {
    set folder [file join [temporaryDirectory] model_bypass_$name]
    file mkdir $folder
    exec openvaf [file join $::root model lna.va] -o [file join $folder lna.osdi] 2>@1
    modelfit::write_card [file join $folder lna_model.spice] lna_fit $params
    set channel [open [file join $folder bypass.sp] w]
    puts $channel "Model in bypass, $name
.options sparse
.temp 16.85
.include lna_model.spice
Vin drive 0 dc 0 ac 1
Rsrc drive in 50 noisy=0
Ndut in out 0 lna_fit bypass=1
Rload out 0 50 noisy=0
.control
pre_osdi lna.osdi
noise v(out) vin lin 3 2.3e9 2.5e9
setplot noise1
wrdata inoise.txt inoise_spectrum
ac lin 3 2.3e9 2.5e9
let s21 = db(2 * v(out))
meas ac s21_db find s21 at=2.4e9
.endc
.end"
    close $channel
    set log [exec sh -c "cd '$folder' && ngspice -b bypass.sp 2>&1"]
    if {![regexp -line {^s21_db\s+=\s+(\S+)} $log -> s21] || ![string is double -strict $s21]} {
        error "no S21 from the model: [string range $log end-400 end]"
    }
    set density [table::at [table::read_wrdata [file join $folder inoise.txt]] 2.4e9]
    set nf [expr {10.0 * log10(1.0 + $density * $density / (4.0 * 1.380649e-23 * 290.0 * 50.0))}]
    file delete -force $folder
    list $nf $s21
}

test model-bypass-compiled {the compiled model in bypass gives the equations' S21} -constraints simulators -body {
    lassign [simulate_bypass $bypass network] nf s21
    near $s21 [modelfit::db [modelfit::s21 {*}[modelfit::bypass_y $bypass 2.4e9]]] 1e-4
} -result 1

test model-bypass-thermal {a series 50 ohm in the compiled model has a noise figure of 3.0103 dB at 290 K} -constraints simulators -body {
    set series [dict merge $bypass {bypass_g_in 0.0 bypass_c_in 0.0 bypass_c_in_branch 0.0 bypass_g_out 0.0
        bypass_c_out 0.0 bypass_c_out_branch 0.0 bypass_r_series 50.0}]
    lassign [simulate_bypass $series series] nf s21
    list [near $nf 3.0103 1e-4] [near $s21 [expr {20.0 * log10(2.0 / 3.0)}] 1e-4]
} -result {1 1}

# Equivalent input noise

test model-noise-recovers {three source resistances give back vn, in and their correlation} -body {
    set vn 0.69e-9
    set in 12.4e-12
    set corr 0.42
    set runs {}
    foreach rs {10 50 250} {
        lappend runs [list $rs [expr {sqrt($vn * $vn + $in * $in * $rs * $rs + 2.0 * $corr * $vn * $in * $rs)}]]
    }
    misfits [modelfit::noise_fit $runs] [dict create noise_v $vn noise_i $in noise_corr $corr] 1e-6
} -result {}

test model-noise-negative {densities that fall with the source resistance give a negative current noise} -body {
    modelfit::noise_fit {{10 2e-9} {50 1.9e-9} {250 1.0e-9}}
} -returnCodes error -match glob -result {*no positive voltage and current noise*}

test model-noise-garbled {a density that is not a number fails} -body {
    modelfit::noise_fit {{10 0.7e-9} {50 1.l-9} {250 3.4e-9}}
} -returnCodes error -match glob -result {*is not a source resistance and a positive density*}

# Compression

test model-tanh-small {tanh's describing function is 1 - a^2/4 for a small sine} -body {
    near [modelfit::tanh_gain 0.1] [expr {1.0 - 0.1 * 0.1 / 4.0}] 2e-5
} -result 1

test model-tanh-large {tanh's describing function is 4/(pi a) for a large sine} -body {
    near [modelfit::tanh_gain 100.0] [expr {4.0 / (acos(-1) * 100.0)}] 1e-3
} -result 1

# A matched unilateral model at v_limit = 1 V compresses by 1 dB at an input node peak of
# 0.71270 V, an EMF of twice that and 7.0581 dBm available
test model-limit-matched {the fitted limit of a matched unilateral model} -body {
    set matched [dict merge $typical {c_series_in 1e-6 g_in 0.02 g_in_rolloff 0.0 c_in 0.0 g_reverse 0.0 c_reverse 0.0}]
    list [near [modelfit::compression_unit $matched 2.4e9] 7.0581 1e-3] \
        [near [modelfit::limit_fit $matched 2.4e9 -12.9419] 0.1 1e-3]
} -result {1 1}

# Two tones on a known cubic

# y = 10 x - x^3 has an input intercept of sqrt(4/3 * 10) V peak, 21.249 dBm in 50 ohm
proc cubic_record {level_dbm step} {
    set peak [expr {sqrt(100.0 * 1e-3 * pow(10.0, $level_dbm / 10.0))}]
    set samples {}
    set count [expr {round(100e-9 / $step)}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        set x [expr {$peak * (sin(2.0 * acos(-1) * 2.40e9 * $t) + sin(2.0 * acos(-1) * 2.41e9 * $t))}]
        lappend samples [expr {10.0 * $x - $x * $x * $x}]
    }
    set fundamental [modelfit::dbm [modelfit::tone $samples $step 2.40e9]]
    set im3 [modelfit::dbm [modelfit::tone $samples $step 2.42e9]]
    list $level_dbm $fundamental $im3
}

test model-iip3-cubic {the intercept of a known cubic, in either order of the levels} -body {
    set low [cubic_record -10.0 4e-12]
    set high [cubic_record 0.0 4e-12]
    set first [modelfit::iip3 [list $low $high]]
    set second [modelfit::iip3 [list $high $low]]
    list [near [dict get $first iip3_dbm] 21.249 0.005] [dict get $first level_dbm] \
        [expr {[dict get $first iip3_dbm] == [dict get $second iip3_dbm]}]
} -result {1 -10.0 1}

test model-iip3-slopes {levels near the intercept do not give slopes of 1 and 3} -body {
    modelfit::iip3 [list [cubic_record 14.0 4e-12] [cubic_record 20.0 4e-12]]
} -returnCodes error -match glob -result {slopes * are not 1 and 3}

# Missing and garbled inputs

test model-missing-folder {a folder without the transistor runs fails} -body {
    modelfit::fit_folder [file join [temporaryDirectory] no_such_folder] 2.4e9
} -returnCodes error -match glob -result {couldn't open*forward.txt*}

test model-garbled-sweep {a garbled number in a sweep fails and names its line} -body {
    set path [makeFile "5.0e8 0.5 0.1 5.0e8 1.2 0.3\n6.0e8 0.5 0.1 6.0e8 1.2 O.3\n" garbled_sweep.txt]
    modelfit::read_sweep $path
} -returnCodes error -match glob -result {*garbled_sweep.txt:2: *'O.3' is not a number}

test model-short-sweep {a sweep line cut short fails and names its line} -body {
    set path [makeFile "5.0e8 0.5 0.1 5.0e8 1.2 0.3\n6.0e8 0.5 0.1 6.0e8\n" short_sweep.txt]
    modelfit::read_sweep $path
} -returnCodes error -match glob -result {*short_sweep.txt:2: * is not a point of two complex vectors}

test model-uneven-tones {two-tone samples that miss grid points fail} -body {
    set text ""
    for {set k 0} {$k < 100} {incr k} {
        if {$k == 50} continue
        append text [format "%.6e 0.1 %.6e 0.2\n" [expr {$k * 1e-12}] [expr {$k * 1e-12}]]
    }
    modelfit::read_tones [makeFile $text uneven_tones.txt] 0.0 100e-12
} -returnCodes error -match glob -result {*99 samples where an even grid of * holds 100}

test model-levels-garbled {a garbled tone level fails} -body {
    set folder [file join [temporaryDirectory] garbled_levels]
    file mkdir $folder
    set channel [open [file join $folder tone_levels.txt] w]
    puts $channel "tone_low_dbm -4O"
    puts $channel "tone_high_dbm -30"
    close $channel
    modelfit::intercept $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*tone_levels.txt: 'tone_low_dbm -4O' is not a name and a level}

test model-levels-missing {a folder without its tone levels fails} -body {
    modelfit::intercept [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {couldn't open*tone_levels.txt*}

cleanupTests
