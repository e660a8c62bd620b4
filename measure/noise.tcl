# Noise figure from ngspice .noise results

source [file join [file dirname [info script]] table.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# F = 1 + vn^2 / (4 k T0 Rs), with vn the input-referred density in V/sqrt(Hz) of everything
# but the source. The source resistor is noiseless in the deck and its own noise at T0 is the 1.
proc noise::factor {inoise_v_rthz rs} {
    variable boltzmann
    variable t0
    expr {1.0 + $inoise_v_rthz * $inoise_v_rthz / (4.0 * $boltzmann * $t0 * $rs)}
}

proc noise::db {factor} {
    if {$factor <= 0.0} { error "noise factor $factor is not positive" }
    expr {10.0 * log10($factor)}
}

# Gate resistance of a multi-finger device contacted at both ends of each finger
proc noise::gate_resistance {sheet_ohm finger_w finger_l fingers} {
    expr {$sheet_ohm * $finger_w / $finger_l / 12.0 / $fingers}
}

# Added noise factor of a resistance in series with the gate of a shunt-feedback stage with
# its input matched: the gate sees the source through the feedback, which refers the added
# voltage to the source by (2 + A)/(1 + A), A being the stage's voltage gain from its gate
proc noise::gate_resistance_term {rg rs temp_k gain} {
    variable t0
    set transfer [expr {(2.0 + $gain) / (1.0 + $gain)}]
    expr {$rg / $rs * $temp_k / $t0 * $transfer * $transfer}
}
