# Noisy two-ports in chain form: correlation matrices, cascades and the noise-parameter fit
#
# Correlation matrices are two-sided, after H. Hillbrand and P. Russer, "An efficient method for
# computer aided noise analysis of linear amplifier networks", IEEE Trans. Circuits and Systems,
# 1976: CA = 2 k T0 [[Rn, (Fmin-1)/2 - Rn Yopt*], [(Fmin-1)/2 - Rn Yopt, Rn |Yopt|^2]], and a
# source Zs at T0 gives F = 1 + z^H CA z / (2 k T0 Re Zs) with z = [1, Zs*].
# A 2x2 matrix is a list {m11 m12 m21 m22} of complex {re im} pairs.

source [file join [file dirname [info script]] complex.tcl]
source [file join [file dirname [info script]] noise.tcl]

namespace eval cascade {
    variable y0 0.02
    variable condition_limit 1000.0
    variable residual_limit 1e-4
}

# Matrix arithmetic

proc cascade::mat_mul {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    list [cx::add [cx::mul $a11 $b11] [cx::mul $a12 $b21]] \
        [cx::add [cx::mul $a11 $b12] [cx::mul $a12 $b22]] \
        [cx::add [cx::mul $a21 $b11] [cx::mul $a22 $b21]] \
        [cx::add [cx::mul $a21 $b12] [cx::mul $a22 $b22]]
}

proc cascade::mat_add {a b} {
    lmap x $a y $b { cx::add $x $y }
}

proc cascade::mat_hermitian {a} {
    lassign $a a11 a12 a21 a22
    list [cx::conj $a11] [cx::conj $a21] [cx::conj $a12] [cx::conj $a22]
}

proc cascade::mat_scale {a factor} {
    lmap x $a { cx::mul $x [cx::make $factor] }
}

# Chain matrices

proc cascade::chain_from_s {s11 s21 s12 s22 {z0 50.0}} {
    set one {1.0 0.0}
    set s12s21 [cx::mul $s12 $s21]
    set half [cx::div {0.5 0.0} $s21]
    set a11 [cx::add [cx::mul [cx::add $one $s11] [cx::sub $one $s22]] $s12s21]
    set a12 [cx::mul [cx::make $z0] [cx::sub [cx::mul [cx::add $one $s11] [cx::add $one $s22]] $s12s21]]
    set a21 [cx::div [cx::sub [cx::mul [cx::sub $one $s11] [cx::sub $one $s22]] $s12s21] [cx::make $z0]]
    set a22 [cx::add [cx::mul [cx::sub $one $s11] [cx::add $one $s22]] $s12s21]
    lmap x [list $a11 $a12 $a21 $a22] { cx::mul $x $half }
}

proc cascade::series_impedance {z} {
    list {1.0 0.0} $z {0.0 0.0} {1.0 0.0}
}

proc cascade::shunt_admittance {y} {
    list {1.0 0.0} {0.0 0.0} $y {1.0 0.0}
}

# Correlation matrices and noise parameters

proc cascade::correlation {fmin rn yopt} {
    namespace upvar ::noise boltzmann boltzmann t0 t0
    set scale [expr {2.0 * $boltzmann * $t0}]
    set half [cx::make [expr {($fmin - 1.0) / 2.0}]]
    set rn_yopt [cx::mul [cx::make $rn] $yopt]
    set c12 [cx::sub $half [cx::conj $rn_yopt]]
    set c21 [cx::sub $half $rn_yopt]
    set c22 [cx::make [expr {$rn * [cx::abs $yopt] ** 2}]]
    cascade::mat_scale [list [cx::make $rn] $c12 $c21 $c22] $scale
}

# Returns a dict: fmin, rn (ohm), yopt (siemens, {re im})
proc cascade::parameters {ca} {
    namespace upvar ::noise boltzmann boltzmann t0 t0
    lassign $ca c11 c12 c21 c22
    set scale [expr {2.0 * $boltzmann * $t0}]
    set rn [expr {[lindex $c11 0] / $scale}]
    if {$rn <= 0.0} { error "the correlation matrix has no voltage noise (Rn = $rn)" }
    set bopt [expr {[lindex [cx::div $c12 $c11] 1]}]
    set gopt_squared [expr {[lindex $c22 0] / [lindex $c11 0] - $bopt * $bopt}]
    if {$gopt_squared <= 0.0} { error "the correlation matrix is not that of a passive-sourced two-port (Gopt^2 = $gopt_squared)" }
    set yopt [list [expr {sqrt($gopt_squared)}] $bopt]
    set fmin [expr {1.0 + [lindex [cx::add $c12 [cx::mul $c11 [cx::conj $yopt]]] 0] / ($scale / 2.0)}]
    dict create fmin $fmin rn $rn yopt $yopt
}

# CA = CA1 + A1 CA2 A1^H
proc cascade::join {ca1 a1 ca2} {
    cascade::mat_add $ca1 [cascade::mat_mul [cascade::mat_mul $a1 $ca2] [cascade::mat_hermitian $a1]]
}

proc cascade::noise_factor {ca zs} {
    namespace upvar ::noise boltzmann boltzmann t0 t0
    lassign $ca c11 c12 c21 c22
    set rs [lindex $zs 0]
    if {$rs <= 0.0} { error "source resistance $rs is not positive" }
    set quadratic [cx::add [cx::add $c11 [cx::mul $c12 [cx::conj $zs]]] \
        [cx::add [cx::mul $c21 $zs] [cx::mul $c22 [cx::make [expr {[cx::abs $zs] ** 2}]]]]]
    expr {1.0 + [lindex $quadratic 0] / (2.0 * $boltzmann * $t0 * $rs)}
}

# Least-squares fit of the noise parameters
#
# Lane's linear form F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs, with admittances in units of y0 and
# each column scaled to unit length, so the condition number speaks of the source set alone.
# Samples are {ys F} pairs, ys in siemens. The fit fails on fewer than four samples, on a
# condition number above condition_limit, and on a residual above residual_limit of F, because a
# linear two-port's F lies exactly on this form.

proc cascade::fit {samples} {
    variable y0
    variable condition_limit
    variable residual_limit
    if {[llength $samples] < 4} {
        error "noise fit: [llength $samples] source admittances, at least 4 are needed"
    }

    set rows {}
    set values {}
    foreach sample $samples {
        lassign $sample ys factor
        if {[llength $ys] != 2 || ![string is double -strict [lindex $ys 0]] \
            || ![string is double -strict [lindex $ys 1]] || ![string is double -strict $factor]} {
            error "noise fit: '$sample' is not a source admittance and a noise factor"
        }
        set gs [expr {[lindex $ys 0] / $y0}]
        set bs [expr {[lindex $ys 1] / $y0}]
        if {$gs <= 0.0} { error "noise fit: source conductance [lindex $ys 0] S is not positive" }
        lappend rows [list 1.0 [expr {$gs + $bs * $bs / $gs}] [expr {1.0 / $gs}] [expr {$bs / $gs}]]
        lappend values $factor
    }

    set norms {}
    foreach column {0 1 2 3} {
        set sum 0.0
        foreach row $rows { set sum [expr {$sum + [lindex $row $column] ** 2}] }
        lappend norms [expr {sqrt($sum)}]
    }
    set scaled [lmap row $rows { lmap x $row norm $norms { expr {$x / $norm} } }]

    set normal [cascade::gram $scaled]
    lassign [cascade::eigen_symmetric $normal] eigenvalues eigenvectors
    set largest [tcl::mathfunc::max {*}$eigenvalues]
    set smallest [tcl::mathfunc::min {*}$eigenvalues]
    if {$smallest <= $largest * 1e-24} {
        error "noise fit: singular, the source admittances do not span the four parameters"
    }
    set condition [expr {sqrt($largest / $smallest)}]
    if {$condition > $condition_limit} {
        error [format "noise fit: condition number %.3g over %g, the source admittances are too alike" \
            $condition $condition_limit]
    }

    # x = V diag(1/lambda) V^T M^T F
    set projected {}
    foreach column {0 1 2 3} {
        set sum 0.0
        foreach row $scaled value $values { set sum [expr {$sum + [lindex $row $column] * $value}] }
        lappend projected $sum
    }
    set coefficients {0.0 0.0 0.0 0.0}
    foreach lambda $eigenvalues vector $eigenvectors {
        set weight 0.0
        foreach v $vector p $projected { set weight [expr {$weight + $v * $p}] }
        set weight [expr {$weight / $lambda}]
        set coefficients [lmap c $coefficients v $vector { expr {$c + $weight * $v} }]
    }
    set coefficients [lmap c $coefficients norm $norms { expr {$c / $norm} }]

    set residual 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach x $row c $coefficients { set model [expr {$model + $x * $c}] }
        set residual [expr {max($residual, abs($model - $value) / abs($value))}]
    }
    if {$residual > $residual_limit} {
        error [format "noise fit: residual %.3g of F over %g, the samples are not one linear two-port" \
            $residual $residual_limit]
    }

    # back from Lane's coefficients, still in units of y0
    lassign $coefficients a b c d
    if {$b <= 0.0} { error "noise fit: Rn from the fit is not positive ($b)" }
    set bopt [expr {-$d / (2.0 * $b)}]
    set gopt_squared [expr {$c / $b - $bopt * $bopt}]
    if {$gopt_squared <= 0.0} { error "noise fit: Gopt^2 from the fit is not positive ($gopt_squared)" }
    set gopt [expr {sqrt($gopt_squared)}]
    set fmin [expr {$a + 2.0 * $b * $gopt}]
    dict create fmin $fmin rn [expr {$b / $y0}] yopt [list [expr {$gopt * $y0}] [expr {$bopt * $y0}]] \
        condition $condition residual $residual
}

proc cascade::gram {rows} {
    set size [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        lappend matrix $line
    }
    return $matrix
}

# Cyclic Jacobi on a small symmetric matrix: returns {eigenvalues eigenvectors}, vectors as rows
proc cascade::eigen_symmetric {matrix} {
    set size [llength $matrix]
    set vectors {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} { lappend line [expr {$i == $j ? 1.0 : 0.0}] }
        lappend vectors $line
    }
    set scale 0.0
    foreach line $matrix { foreach x $line { set scale [expr {max($scale, abs($x))}] } }

    for {set sweep 0} {$sweep < 60} {incr sweep} {
        set off 0.0
        for {set p 0} {$p < $size} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set off [expr {max($off, abs([lindex $matrix $p $q]))}]
            }
        }
        if {$off <= 1e-300 + 1e-17 * $scale} break
        for {set p 0} {$p < $size} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq [lindex $matrix $p $q]
                if {$apq == 0.0} continue
                set app [lindex $matrix $p $p]
                set aqq [lindex $matrix $q $q]
                set theta [expr {($aqq - $app) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp [lindex $matrix $k $p]
                    set akq [lindex $matrix $k $q]
                    lset matrix $k $p [expr {$c * $akp - $s * $akq}]
                    lset matrix $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk [lindex $matrix $p $k]
                    set aqk [lindex $matrix $q $k]
                    lset matrix $p $k [expr {$c * $apk - $s * $aqk}]
                    lset matrix $q $k [expr {$s * $apk + $c * $aqk}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set vpk [lindex $vectors $p $k]
                    set vqk [lindex $vectors $q $k]
                    lset vectors $p $k [expr {$c * $vpk - $s * $vqk}]
                    lset vectors $q $k [expr {$s * $vpk + $c * $vqk}]
                }
            }
        }
    }
    if {$off > 1e-12 * $scale} { error "eigenvalues did not settle in 60 sweeps" }
    set values {}
    for {set i 0} {$i < $size} {incr i} { lappend values [lindex $matrix $i $i] }
    list $values $vectors
}

# Source sets and .noise runs

# Impedance of a source made of R, L and C in series; l = 0 and c = 0 leave that part out
proc cascade::source_impedance {r l c freq} {
    set w [expr {2.0 * acos(-1) * $freq}]
    set x [expr {$w * $l - ($c > 0.0 ? 1.0 / ($w * $c) : 0.0)}]
    list [expr {double($r)}] $x
}

# F at each point of a .noise run whose Vsrc sits in series with the source {r l c}
proc cascade::noise_factors {raw source} {
    lassign $source r l c
    set factors {}
    foreach freq [dict get $raw values frequency] density [dict get $raw values inoise_spectrum] {
        lappend factors [noise::factor $density [lindex [cascade::source_impedance $r $l $c $freq] 0]]
    }
    return $factors
}

# One fit a frequency from runs at every source of the set; raws and sources pair up.
# Returns a list of {freq parameters} with parameters as cascade::fit gives them.
proc cascade::fit_runs {raws sources} {
    if {[llength $raws] != [llength $sources]} { error "noise fit: [llength $raws] runs for [llength $sources] sources" }
    set frequency [dict get [lindex $raws 0] values frequency]
    set columns {}
    foreach raw $raws source $sources {
        if {[dict get $raw values frequency] ne $frequency} { error "noise fit: the runs do not share their frequencies" }
        lappend columns [cascade::noise_factors $raw $source]
    }
    set result {}
    for {set point 0} {$point < [llength $frequency]} {incr point} {
        set freq [lindex $frequency $point]
        set samples {}
        foreach column $columns source $sources {
            lassign $source r l c
            set ys [cx::div {1.0 0.0} [cascade::source_impedance $r $l $c $freq]]
            lappend samples [list $ys [lindex $column $point]]
        }
        if {[catch {cascade::fit $samples} parameters]} {
            error "at [expr {$freq / 1e9}] GHz: $parameters"
        }
        lappend result [list $freq $parameters]
    }
    return $result
}
