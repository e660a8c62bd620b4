# Procedures for the Verilog-A two-port (model/lna.va): its equations, its fit to runs of the transistors
# in both modes, and the two-tone reading

source [file join [file dirname [info script]] complex.tcl]
source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] compression.tcl]

namespace eval modelfit {
    variable y0 0.02
    variable two_pi [expr {2.0 * acos(-1)}]
}

# Sweep files

# wrdata of v(in) and v(out) from one AC run: each line holds freq re im freq re im.
# Returns a list of {freq v_in v_out}, each voltage {re im}.
proc modelfit::read_sweep {path} {
    set points {}
    set number 0
    foreach row [table::read_rows $path 6 "a point of two complex vectors"] {
        incr number
        lassign $row freq in_re in_im freq_again out_re out_im
        if {$freq != $freq_again} { error "$path: point $number: the two vectors disagree on the frequency" }
        lappend points [list $freq [cx::make $in_re $in_im] [cx::make $out_re $out_im]]
    }
    if {[llength $points] < 4} { error "$path: [llength $points] points, too few to fit" }
    return $points
}

# Two-port from a forward run (1 V source behind 50 ohm at port 1, port 2 loaded by 50 ohm) and
# a reverse run (the same at port 2). Returns a list of {freq y11 y12 y21 y22}.
proc modelfit::twoport {forward reverse} {
    variable y0
    if {[llength $forward] != [llength $reverse]} { error "forward and reverse runs differ in length" }
    set one {1.0 0.0}
    set two {2.0 0.0}
    set points {}
    foreach f $forward r $reverse {
        lassign $f freq v1f v2f
        lassign $r freq_r v1r v2r
        if {abs($freq - $freq_r) > 1e-9 * $freq} { error "forward and reverse runs differ at $freq Hz" }
        set s11 [cx::sub [cx::mul $two $v1f] $one]
        set s21 [cx::mul $two $v2f]
        set s12 [cx::mul $two $v1r]
        set s22 [cx::sub [cx::mul $two $v2r] $one]
        lappend points [concat [list $freq] [modelfit::s_to_y $s11 $s12 $s21 $s22]]
    }
    return $points
}

# Y = Y0 (1 - S)(1 + S)^-1
proc modelfit::s_to_y {s11 s12 s21 s22} {
    variable y0
    set one {1.0 0.0}
    set a11 [cx::sub $one $s11]
    set a12 [cx::sub {0.0 0.0} $s12]
    set a21 [cx::sub {0.0 0.0} $s21]
    set a22 [cx::sub $one $s22]
    set b11 [cx::add $one $s11]
    set b22 [cx::add $one $s22]
    set det [cx::sub [cx::mul $b11 $b22] [cx::mul $s12 $s21]]
    set i11 [cx::div $b22 $det]
    set i12 [cx::div [cx::sub {0.0 0.0} $s12] $det]
    set i21 [cx::div [cx::sub {0.0 0.0} $s21] $det]
    set i22 [cx::div $b11 $det]
    set scale [cx::make $y0]
    list [cx::mul $scale [cx::add [cx::mul $a11 $i11] [cx::mul $a12 $i21]]] \
        [cx::mul $scale [cx::add [cx::mul $a11 $i12] [cx::mul $a12 $i22]]] \
        [cx::mul $scale [cx::add [cx::mul $a21 $i11] [cx::mul $a22 $i21]]] \
        [cx::mul $scale [cx::add [cx::mul $a21 $i12] [cx::mul $a22 $i22]]]
}

# S21 between 50 ohm ports
proc modelfit::s21 {y11 y12 y21 y22} {
    variable y0
    set port [cx::make $y0]
    set det [cx::sub [cx::mul [cx::add $port $y11] [cx::add $port $y22]] [cx::mul $y12 $y21]]
    cx::div [cx::mul [cx::make [expr {-2.0 * $y0}]] $y21] $det
}

proc modelfit::db {value} {
    set magnitude [cx::abs $value]
    if {$magnitude <= 0.0} { error "no signal" }
    expr {20.0 * log10($magnitude)}
}

# Numerics

# Nelder-Mead simplex on a command prefix that takes a point and returns its cost. Stops when
# the costs of the simplex agree within tolerance or its points within 1e-9, and fails when the
# count runs out first.
proc modelfit::simplex {cost start steps {iterations 2000} {tolerance 1e-10}} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        lappend points [lreplace $start $i $i [expr {[lindex $start $i] + [lindex $steps $i]}]]
    }
    set values {}
    foreach point $points { lappend values [{*}$cost $point] }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set sorted_points {}
        set sorted_values {}
        foreach index $order {
            lappend sorted_points [lindex $points $index]
            lappend sorted_values [lindex $values $index]
        }
        set points $sorted_points
        set values $sorted_values
        set best [lindex $values 0]
        set worst [lindex $values end]
        set diameter 0.0
        foreach point [lrange $points 1 end] {
            foreach a $point b [lindex $points 0] { set diameter [expr {max($diameter, abs($a - $b))}] }
        }
        if {abs($worst - $best) <= $tolerance * abs($best) || $diameter < 1e-9} {
            return [lindex $points 0]
        }

        set centroid [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid p $point {expr {$c + $p / $size}}]
        }
        set last [lindex $points end]
        set reflected [lmap c $centroid p $last {expr {2.0 * $c - $p}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < $best} {
            set expanded [lmap c $centroid p $last {expr {3.0 * $c - 2.0 * $p}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid p $last {expr {0.5 * ($c + $p)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < $worst} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                set first [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    lset points $i [lmap f $first p [lindex $points $i] {expr {0.5 * ($f + $p)}}]
                    lset values $i [{*}$cost [lindex $points $i]]
                }
            }
        }
    }
    error "the simplex did not settle in $iterations steps"
}

# Real least squares: rows of the design matrix and the right-hand side. Columns are scaled to
# unit size before the normal equations, because conductances and capacitances differ by 1e10.
proc modelfit::least_squares {rows rhs} {
    set columns [llength [lindex $rows 0]]
    set scales [lrepeat $columns 0.0]
    foreach row $rows {
        set scales [lmap s $scales r $row {expr {max($s, abs($r))}}]
    }
    foreach s $scales { if {$s == 0.0} { error "a fitted term is zero at every point" } }
    set normal {}
    for {set i 0} {$i < $columns} {incr i} {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j] / [lindex $scales $i] / [lindex $scales $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs { set sum [expr {$sum + [lindex $row $i] * $value / [lindex $scales $i]}] }
        lappend line $sum
        lappend normal $line
    }
    set solution [modelfit::solve $normal]
    lmap x $solution s $scales {expr {$x / $s}}
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc modelfit::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-14} { error "the fit is singular" }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            lset matrix $row [lmap a [lindex $matrix $row] b [lindex $matrix $column] {expr {$a - $factor * $b}}]
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Model equations

# Port admittance: a series coupling capacitance ahead of g + g_rolloff/(1 + s/w_rolloff) + s c
proc modelfit::port_y {freq c_series g g_rolloff f_rolloff c} {
    variable two_pi
    set w [expr {$two_pi * $freq}]
    set lag [cx::div {1.0 0.0} [cx::make 1.0 [expr {$freq / $f_rolloff}]]]
    set core [cx::add [cx::make $g [expr {$w * $c}]] [cx::mul [cx::make $g_rolloff] $lag]]
    set series [cx::make 0.0 [expr {-1.0 / ($w * $c_series)}]]
    cx::div {1.0 0.0} [cx::add $series [cx::div {1.0 0.0} $core]]
}

# Forward transadmittance: (s/(s + wh))^2 / ((1 + s/w1)(1 + s/w2))
proc modelfit::forward_shape {freq f_highpass f_pole1 f_pole2} {
    set high [cx::div [cx::make 0.0 $freq] [cx::make $f_highpass $freq]]
    set low [cx::mul [cx::make 1.0 [expr {$freq / $f_pole1}]] [cx::make 1.0 [expr {$freq / $f_pole2}]]]
    cx::div [cx::mul $high $high] $low
}

# The model's small-signal two-port at freq from a parameter dict
proc modelfit::model_y {params freq} {
    variable two_pi
    set w [expr {$two_pi * $freq}]
    dict with params {
        set y11 [modelfit::port_y $freq $c_series_in $g_in $g_in_rolloff $f_in_rolloff $c_in]
        set y22 [modelfit::port_y $freq $c_series_out $g_out $g_out_rolloff $f_out_rolloff $c_out]
        set y12 [cx::make $g_reverse [expr {$w * $c_reverse}]]
        set y21 [cx::mul [cx::make $y_forward] [modelfit::forward_shape $freq $f_highpass $f_pole1 $f_pole2]]
    }
    list $y11 $y12 $y21 $y22
}

# Bypass: a pi network whose arms are g + s c + s c_branch/(1 + s r_branch c_branch) at each port,
# with a series resistance between them
proc modelfit::arm_y {freq g c c_branch r_branch} {
    variable two_pi
    set w [expr {$two_pi * $freq}]
    set branch [cx::div [cx::make 0.0 [expr {$w * $c_branch}]] [cx::make 1.0 [expr {$w * $r_branch * $c_branch}]]]
    cx::add [cx::make $g [expr {$w * $c}]] $branch
}

proc modelfit::bypass_y {params freq} {
    dict with params {
        set y_in [modelfit::arm_y $freq $bypass_g_in $bypass_c_in $bypass_c_in_branch $bypass_r_in_branch]
        set y_out [modelfit::arm_y $freq $bypass_g_out $bypass_c_out $bypass_c_out_branch $bypass_r_out_branch]
        set y_series [cx::make [expr {1.0 / $bypass_r_series}]]
    }
    set y_across [cx::sub {0.0 0.0} $y_series]
    list [cx::add $y_in $y_series] $y_across $y_across [cx::add $y_out $y_series]
}

# Fits

# Port admittance (index 1 for y11, 4 for y22 in a point). For a given series capacitance and
# roll-off the rest is linear, so the simplex only moves those two, on a log scale, from a few starts.
# The linear part is solved behind the series capacitance, with each point weighted by |y/core|^2
# so that its residual counts as it would at the port. Fits that are not passive are refused.
proc modelfit::port_fit {points index} {
    set best {}
    foreach c_start {3e-12 10e-12 30e-12} {
        foreach f_start {1e9 3e9 1e10} {
            set start [list [expr {log($c_start)}] [expr {log($f_start)}]]
            set found [modelfit::simplex [list modelfit::port_cost $points $index] $start {0.5 0.5} 1500 1e-9]
            set cost [modelfit::port_cost $points $index $found]
            if {$best eq {} || $cost < [lindex $best 1]} { set best [list $found $cost] }
        }
    }
    lassign [lindex $best 0] log_c log_f
    lassign [modelfit::port_linear $points $index [expr {exp($log_c)}] [expr {exp($log_f)}]] g g_rolloff c
    dict create c_series [expr {exp($log_c)}] g $g g_rolloff $g_rolloff f_rolloff [expr {exp($log_f)}] c $c
}

proc modelfit::port_linear {points index c_series f_rolloff} {
    variable two_pi
    set rows {}
    set rhs {}
    foreach point $points {
        set freq [lindex $point 0]
        set w [expr {$two_pi * $freq}]
        set y [lindex $point $index]
        set series [cx::make 0.0 [expr {-1.0 / ($w * $c_series)}]]
        set core [cx::div $y [cx::sub {1.0 0.0} [cx::mul $y $series]]]
        set weight [expr {pow([cx::abs [cx::div $y $core]], 2)}]
        set lag [cx::div {1.0 0.0} [cx::make 1.0 [expr {$freq / $f_rolloff}]]]
        lappend rows [list $weight [expr {$weight * [lindex $lag 0]}] 0.0] \
            [list 0.0 [expr {$weight * [lindex $lag 1]}] [expr {$weight * $w}]]
        lappend rhs [expr {$weight * [lindex $core 0]}] [expr {$weight * [lindex $core 1]}]
    }
    modelfit::least_squares $rows $rhs
}

proc modelfit::port_cost {points index logs} {
    lassign $logs log_c log_f
    if {$log_c < log(1e-14) || $log_c > log(1e-9) || $log_f < log(1e7) || $log_f > log(1e12)} { return 1e300 }
    set c_series [expr {exp($log_c)}]
    set f_rolloff [expr {exp($log_f)}]
    if {[catch {modelfit::port_linear $points $index $c_series $f_rolloff} linear]} { return 1e300 }
    lassign $linear g g_rolloff c
    if {$g < 0.0 || $g + $g_rolloff < 0.0 || $c < 0.0} { return 1e300 }
    set sum 0.0
    foreach point $points {
        set freq [lindex $point 0]
        set error [cx::sub [modelfit::port_y $freq $c_series $g $g_rolloff $f_rolloff $c] [lindex $point $index]]
        set sum [expr {$sum + pow([cx::abs $error], 2)}]
    }
    return $sum
}

# Forward transadmittance: the simplex moves the three corners on a log scale and the midband
# value follows by least squares as a real number, so its sign is fitted too.
proc modelfit::forward_fit {points} {
    set best {}
    foreach f_pole1 {2e9 5e9} {
        set start [list [expr {log(2e8)}] [expr {log($f_pole1)}] [expr {log(2.0 * $f_pole1)}]]
        set found [modelfit::simplex [list modelfit::forward_cost $points] $start {0.5 0.5 0.5} 3000 1e-10]
        set cost [modelfit::forward_cost $points $found]
        if {$best eq {} || $cost < [lindex $best 1]} { set best [list $found $cost] }
    }
    lassign [lmap value [lindex $best 0] {expr {exp($value)}}] f_highpass f_pole1 f_pole2
    if {$f_pole1 > $f_pole2} { lassign [list $f_pole1 $f_pole2] f_pole2 f_pole1 }
    set y_forward [lindex [modelfit::forward_scale $points $f_highpass $f_pole1 $f_pole2] 0]
    dict create y_forward $y_forward f_highpass $f_highpass f_pole1 $f_pole1 f_pole2 $f_pole2
}

proc modelfit::forward_scale {points f_highpass f_pole1 f_pole2} {
    set dot 0.0
    set norm 0.0
    set shapes {}
    foreach point $points {
        set shape [modelfit::forward_shape [lindex $point 0] $f_highpass $f_pole1 $f_pole2]
        lappend shapes $shape
        set dot [expr {$dot + [lindex [cx::mul [cx::conj $shape] [lindex $point 3]] 0]}]
        set norm [expr {$norm + pow([cx::abs $shape], 2)}]
    }
    list [expr {$dot / $norm}] $shapes
}

proc modelfit::forward_cost {points logs} {
    foreach value $logs { if {$value < log(1e6) || $value > log(1e12)} { return 1e300 } }
    lassign [lmap value $logs {expr {exp($value)}}] f_highpass f_pole1 f_pole2
    lassign [modelfit::forward_scale $points $f_highpass $f_pole1 $f_pole2] scale shapes
    set sum 0.0
    foreach point $points shape $shapes {
        set error [cx::sub [cx::mul [cx::make $scale] $shape] [lindex $point 3]]
        set sum [expr {$sum + pow([cx::abs $error], 2)}]
    }
    return $sum
}

# Reverse feedthrough as g + s c
proc modelfit::reverse_fit {points} {
    variable two_pi
    set rows {}
    set rhs {}
    foreach point $points {
        set w [expr {$two_pi * [lindex $point 0]}]
        set y [lindex $point 2]
        lappend rows {1.0 0.0} [list 0.0 $w]
        lappend rhs [lindex $y 0] [lindex $y 1]
    }
    lassign [modelfit::least_squares $rows $rhs] g c
    dict create g $g c $c
}

# Small-signal parameters of the model from a sweep of the transistors
proc modelfit::small_signal {points} {
    set input [modelfit::port_fit $points 1]
    set output [modelfit::port_fit $points 4]
    set reverse [modelfit::reverse_fit $points]
    set forward [modelfit::forward_fit $points]
    foreach {name part} {in input out output} {
        set port [set $part]
        if {[dict get $port g] < 0.0 || [dict get $port g] + [dict get $port g_rolloff] < 0.0 || [dict get $port c] < 0.0} {
            error "the $part admittance fits with a negative conductance or capacitance ($port), so it would not be passive"
        }
    }
    dict create \
        c_series_in [dict get $input c_series] g_in [dict get $input g] g_in_rolloff [dict get $input g_rolloff] \
        f_in_rolloff [dict get $input f_rolloff] c_in [dict get $input c] \
        c_series_out [dict get $output c_series] g_out [dict get $output g] g_out_rolloff [dict get $output g_rolloff] \
        f_out_rolloff [dict get $output f_rolloff] c_out [dict get $output c] \
        g_reverse [dict get $reverse g] c_reverse [dict get $reverse c] \
        y_forward [dict get $forward y_forward] f_highpass [dict get $forward f_highpass] \
        f_pole1 [dict get $forward f_pole1] f_pole2 [dict get $forward f_pole2]
}

# Shunt arm of the bypass network from {freq y} pairs. For a given time constant r_branch c_branch the
# arm is linear in g, c and c_branch, so the time constant is scanned on a log grid from 0.1 ps to
# 10 ns, 20 points a decade, and the best point refined by the simplex. A fit with a negative element
# is refused, so the arm stays passive.
proc modelfit::arm_fit {arm name} {
    set best {}
    for {set k 0} {$k <= 100} {incr k} {
        set log_tau [expr {log(1e-13) + $k * log(10.0) / 20.0}]
        set cost [modelfit::arm_cost $arm [list $log_tau]]
        if {$cost < 1e300 && ($best eq {} || $cost < [lindex $best 1])} { set best [list $log_tau $cost] }
    }
    if {$best eq {}} { error "the bypass arm at $name fits with a negative element at every time constant" }
    set log_tau [lindex [modelfit::simplex [list modelfit::arm_cost $arm] [list [lindex $best 0]] {0.05} 500 1e-10] 0]
    set tau [expr {exp($log_tau)}]
    lassign [modelfit::arm_linear $arm $tau] g c c_branch
    dict create g $g c $c c_branch $c_branch r_branch [expr {$tau / $c_branch}]
}

proc modelfit::arm_linear {arm tau} {
    variable two_pi
    set rows {}
    set rhs {}
    foreach pair $arm {
        lassign $pair freq y
        set w [expr {$two_pi * $freq}]
        set lag [expr {1.0 + $w * $w * $tau * $tau}]
        lappend rows [list 1.0 0.0 [expr {$w * $w * $tau / $lag}]] [list 0.0 $w [expr {$w / $lag}]]
        lappend rhs {*}$y
    }
    modelfit::least_squares $rows $rhs
}

proc modelfit::arm_cost {arm logs} {
    set log_tau [lindex $logs 0]
    if {$log_tau < log(1e-14) || $log_tau > log(1e-7)} { return 1e300 }
    set tau [expr {exp($log_tau)}]
    if {[catch {modelfit::arm_linear $arm $tau} linear]} { return 1e300 }
    lassign $linear g c c_branch
    if {$g < 0.0 || $c < 0.0 || $c_branch <= 0.0} { return 1e300 }
    set sum 0.0
    foreach pair $arm {
        lassign $pair freq y
        set error [cx::sub [modelfit::arm_y $freq $g $c $c_branch [expr {$tau / $c_branch}]] $y]
        set sum [expr {$sum + pow([cx::abs $error], 2)}]
    }
    return $sum
}

# The bypass network from a sweep of the transistors in bypass. The transfer admittances are
# averaged, because the network is reciprocal, and the series conductance is their real
# least-squares fit.
proc modelfit::bypass_fit {points} {
    set conductance 0.0
    set arm_in {}
    set arm_out {}
    foreach point $points {
        lassign $point freq y11 y12 y21 y22
        set across [cx::mul {0.5 0.0} [cx::add $y12 $y21]]
        set conductance [expr {$conductance - [lindex $across 0] / [llength $points]}]
        lappend arm_in [list $freq [cx::add $y11 $across]]
        lappend arm_out [list $freq [cx::add $y22 $across]]
    }
    if {$conductance <= 0.0} { error "the bypass sweep gives no series conductance ($conductance S)" }
    set input [modelfit::arm_fit $arm_in rfin]
    set output [modelfit::arm_fit $arm_out rfout]
    dict create bypass_r_series [expr {1.0 / $conductance}] \
        bypass_g_in [dict get $input g] bypass_c_in [dict get $input c] \
        bypass_c_in_branch [dict get $input c_branch] bypass_r_in_branch [dict get $input r_branch] \
        bypass_g_out [dict get $output g] bypass_c_out [dict get $output c] \
        bypass_c_out_branch [dict get $output c_branch] bypass_r_out_branch [dict get $output r_branch]
}

# Equivalent input noise from the input-referred density at three source resistances:
# e^2 = vn^2 + in^2 Rs^2 + 2 rho vn in Rs. Takes a list of {rs density} and returns a dict.
proc modelfit::noise_fit {runs} {
    if {[llength $runs] != 3} { error "the noise fit needs three source resistances, not [llength $runs]" }
    set matrix {}
    foreach run $runs {
        lassign $run rs density
        if {![string is double -strict $rs] || ![string is double -strict $density] || $density <= 0.0} {
            error "'$run' is not a source resistance and a positive density"
        }
        lappend matrix [list 1.0 [expr {$rs * $rs}] [expr {2.0 * $rs}] [expr {$density * $density}]]
    }
    lassign [modelfit::solve $matrix] vn2 in2 product
    if {$vn2 <= 0.0 || $in2 <= 0.0} {
        error "the noise densities give no positive voltage and current noise (vn^2 $vn2, in^2 $in2)"
    }
    set corr [expr {$product / sqrt($vn2 * $in2)}]
    if {abs($corr) > 1.0} { error "the noise densities give a correlation of [format %.3f $corr]" }
    dict create noise_v [expr {sqrt($vn2)}] noise_i [expr {sqrt($in2)}] noise_corr $corr
}

# Compression

# Fundamental gain of tanh(x) for a sine of peak a, against its small-signal gain of 1
proc modelfit::tanh_gain {a} {
    if {$a <= 0.0} { return 1.0 }
    set count 256
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * acos(-1) * ($k + 0.5) / $count}]
        set sum [expr {$sum + tanh($a * sin($angle)) * sin($angle)}]
    }
    expr {2.0 * $sum / $count / $a}
}

# Available input power in dBm at which the model, with v_limit = 1 V, falls 1 dB below its
# small-signal gain at freq between 50 ohm ports. The tanh acts on the input node only, so the
# power follows v_limit as 20 log10(v_limit).
proc modelfit::compression_unit {params freq} {
    variable y0
    lassign [modelfit::model_y $params $freq] y11 y12 y21 y22
    set port [cx::make $y0]
    set load [cx::add $y22 $port]
    set target [expr {pow(10.0, -1.0 / 20.0)}]

    set small [modelfit::compressed_gain $y11 $y12 $y21 $load 0.0]
    set low 0.0
    set high 20.0
    if {[lindex [modelfit::compressed_gain $y11 $y12 $y21 $load $high] 0] / [lindex $small 0] > $target} {
        error "the model does not compress by 1 dB"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lindex [modelfit::compressed_gain $y11 $y12 $y21 $load $middle] 0] / [lindex $small 0] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set emf [lindex [modelfit::compressed_gain $y11 $y12 $y21 $load $low] 1]
    expr {10.0 * log10($emf * $emf / (8.0 / $y0) / 1e-3)}
}

# Gain from the source EMF to the load, and that EMF's peak, for an input node peak a
proc modelfit::compressed_gain {y11 y12 y21 load a} {
    variable y0
    set forward [cx::mul $y21 [cx::make [modelfit::tanh_gain $a]]]
    set input [cx::sub $y11 [cx::div [cx::mul $y12 $forward] $load]]
    set across [cx::abs [cx::add [cx::make $y0] $input]]
    set gain [expr {[cx::abs [cx::div $forward $load]] * $y0 / $across}]
    set emf [expr {$a * $across / $y0}]
    list $gain $emf
}

proc modelfit::limit_fit {params freq ip1db_dbm} {
    expr {pow(10.0, ($ip1db_dbm - [modelfit::compression_unit $params $freq]) / 20.0)}
}

# Two tones

# Peak amplitude of one tone in uniformly spaced samples, by correlation. The samples must span
# whole cycles of every tone that is read, or the tones leak into each other.
proc modelfit::tone {samples step freq} {
    set w [expr {2.0 * acos(-1) * $freq * $step}]
    set count [llength $samples]
    if {$count < 16} { error "$count samples are too few" }
    set re 0.0
    set im 0.0
    set k 0
    foreach value $samples {
        set re [expr {$re + $value * cos($w * $k)}]
        set im [expr {$im + $value * sin($w * $k)}]
        incr k
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# Output-referred third-order intercept extrapolated from the lower of two input levels.
# levels: two {pin_dbm fundamental_dbm im3_dbm}. The slopes between them must be 1 and 3
# within 0.2, or the extrapolation is undecided.
proc modelfit::iip3 {levels} {
    if {[llength $levels] != 2} { error "the extrapolation needs two input levels" }
    lassign [lsort -real -index 0 $levels] low high
    lassign $low p1 f1 i1
    lassign $high p2 f2 i2
    if {$p2 - $p1 < 1.0} { error "the two input levels lie too close" }
    set fundamental_slope [expr {($f2 - $f1) / ($p2 - $p1)}]
    set im3_slope [expr {($i2 - $i1) / ($p2 - $p1)}]
    if {abs($fundamental_slope - 1.0) > 0.2 || abs($im3_slope - 3.0) > 0.2} {
        error [format "slopes %.2f and %.2f between %.1f and %.1f dBm are not 1 and 3" \
            $fundamental_slope $im3_slope $p1 $p2]
    }
    dict create iip3_dbm [expr {$p1 + ($f1 - $i1) / 2.0}] level_dbm $p1 \
        fundamental_slope $fundamental_slope im3_slope $im3_slope
}

# Peak volts into 50 ohm as dBm
proc modelfit::dbm {peak} {
    if {$peak <= 0.0} { error "no tone" }
    expr {10.0 * log10($peak * $peak / 100.0 / 1e-3)}
}

# Parameter file

proc modelfit::write_card {path name params {comment {}}} {
    set channel [open $path w]
    if {$comment ne ""} { puts $channel "* $comment" }
    puts $channel ".model $name lna_va"
    foreach key [lsort [dict keys $params]] {
        puts $channel [format "+ %s=%.6e" $key [dict get $params $key]]
    }
    close $channel
}

# Run folders

# wrdata of two transient vectors on an even grid (t v t v); returns the two sample lists
# from start up to but not including stop, and the grid step
proc modelfit::read_tones {path start stop} {
    set first {}
    set second {}
    set times {}
    foreach row [table::read_rows $path 4 "a time and two values"] {
        lassign $row time a - b
        if {$time >= $start - 1e-16 && $time < $stop - 1e-16} {
            lappend first $a
            lappend second $b
            if {[llength $times] < 2} { lappend times $time }
        }
    }
    if {[llength $times] < 2} { error "$path: no samples between $start and $stop s" }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set expected [expr {round(($stop - $start) / $step)}]
    if {[llength $first] != $expected} {
        error "$path: [llength $first] samples where an even grid of $step s holds $expected"
    }
    list $first $second $step
}

# Two-port points of a run folder's forward and reverse sweeps, the files named PREFIXforward.txt
# and PREFIXreverse.txt
proc modelfit::read_twoport {folder {prefix ""}} {
    modelfit::twoport [modelfit::read_sweep [file join $folder ${prefix}forward.txt]] \
        [modelfit::read_sweep [file join $folder ${prefix}reverse.txt]]
}

# The transistors' fit: reads forward.txt, reverse.txt, noise_r10.txt, noise_r50.txt,
# noise_r250.txt and steps.txt (high gain) and bypass_forward.txt and bypass_reverse.txt (bypass) in
# folder, and returns the model's parameters for both modes as a dict
proc modelfit::fit_folder {folder freq} {
    set params [modelfit::small_signal [modelfit::read_twoport $folder]]

    set steps [table::read_wrdata [file join $folder steps.txt]]
    dict set params v_limit [modelfit::limit_fit $params $freq [compression::ip1db $steps]]

    set runs {}
    foreach rs {10 50 250} {
        lappend runs [list $rs [table::at [table::read_wrdata [file join $folder noise_r$rs.txt]] $freq]]
    }
    dict merge $params [modelfit::noise_fit $runs] [modelfit::bypass_fit [modelfit::read_twoport $folder bypass_]]
}

# Two-tone intercept from a run folder: tones.txt (two outputs on an even grid) and
# tone_levels.txt (tone_low_dbm and tone_high_dbm, the available power a tone at each).
# The outputs are read at 2.39, 2.40, 2.41 and 2.42 GHz over 10 to 110 ns.
proc modelfit::intercept {folder} {
    set path [file join $folder tone_levels.txt]
    set channel [open $path r]
    set levels [dict create]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            close $channel
            error "$path: '$line' is not a name and a level"
        }
        dict set levels {*}$words
    }
    close $channel
    foreach name {tone_low_dbm tone_high_dbm} {
        if {![dict exists $levels $name]} { error "$path: no $name" }
    }

    lassign [modelfit::read_tones [file join $folder tones.txt] 10e-9 110e-9] low high step
    set records {}
    foreach samples [list $low $high] level [list [dict get $levels tone_low_dbm] [dict get $levels tone_high_dbm]] {
        set fundamental [expr {([modelfit::dbm [modelfit::tone $samples $step 2.40e9]] \
            + [modelfit::dbm [modelfit::tone $samples $step 2.41e9]]) / 2.0}]
        set im3 [expr {([modelfit::dbm [modelfit::tone $samples $step 2.39e9]] \
            + [modelfit::dbm [modelfit::tone $samples $step 2.42e9]]) / 2.0}]
        lappend records [list $level $fundamental $im3]
    }
    modelfit::iip3 $records
}

# The figure lines that the model and twotone benches print from an intercept dict
proc modelfit::intercept_figures {intercept} {
    join [list \
        [format "iip3_dbm = %.3f" [dict get $intercept iip3_dbm]] \
        [format "iip3_level_dbm = %.1f" [dict get $intercept level_dbm]] \
        [format "iip3_fundamental_slope = %.3f" [dict get $intercept fundamental_slope]] \
        [format "iip3_im3_slope = %.3f" [dict get $intercept im3_slope]]] \n
}
