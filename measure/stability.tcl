# Rollett stability factor and |delta| of a two-port

source [file join [file dirname [info script]] complex.tcl]

namespace eval stability {}

# delta = S11 S22 - S12 S21
proc stability::delta {s11 s21 s12 s22} {
    cx::sub [cx::mul $s11 $s22] [cx::mul $s12 $s21]
}

# K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)
proc stability::rollett_k {s11 s21 s12 s22} {
    set d [cx::abs [stability::delta $s11 $s21 $s12 $s22]]
    set a11 [cx::abs $s11]
    set a22 [cx::abs $s22]
    set loop [cx::abs [cx::mul $s12 $s21]]
    if {$loop == 0.0} { error "S12 S21 is zero, so K is unbounded" }
    expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $d * $d) / (2.0 * $loop)}
}

# Least K and greatest |delta| over a Touchstone dict, with the frequency of each
proc stability::worst {data} {
    set k_min Inf
    set k_freq {}
    set delta_max -1.0
    set delta_freq {}
    foreach freq [dict get $data freq_ghz] point [dict get $data s] {
        lassign $point s11 s21 s12 s22
        set k [stability::rollett_k $s11 $s21 $s12 $s22]
        set d [cx::abs [stability::delta $s11 $s21 $s12 $s22]]
        if {$k < $k_min} { set k_min $k; set k_freq $freq }
        if {$d > $delta_max} { set delta_max $d; set delta_freq $freq }
    }
    dict create k_min $k_min k_freq_ghz $k_freq delta_max $delta_max delta_freq_ghz $delta_freq
}
