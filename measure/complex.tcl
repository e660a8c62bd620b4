# Complex numbers as {re im} pairs

namespace eval cx {
    namespace export *
}

proc cx::make {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }

proc cx::polar {mag deg} {
    set rad [expr {$deg * acos(-1) / 180.0}]
    list [expr {$mag * cos($rad)}] [expr {$mag * sin($rad)}]
}

proc cx::add {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cx::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "complex division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cx::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc cx::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc cx::phase_deg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar) * 180.0 / acos(-1)}
}
