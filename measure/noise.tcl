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

# Each device's output-noise density from a .noise run with pts_per_summary 1: MOS totals come as
# onoise.NAME with parts onoise.NAME.PART, resistors as onoise_NAME with _thermal and _1overf parts
proc noise::device_totals {raw} {
    set mos_parts {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    set totals [dict create]
    foreach name [dict get $raw names] {
        if {$name in {frequency inoise_spectrum onoise_spectrum}} continue
        if {[regexp {^onoise\.(.+)$} $name -> device]} {
            if {[regexp {\.([^.]+)$} $device -> last] && $last in $mos_parts} continue
        } elseif {[regexp {^onoise_(.+)$} $name -> device]} {
            if {[regexp {_(thermal|1overf)$} $device]} continue
        } else {
            error "noise vector '$name' is of no known kind"
        }
        dict set totals $device [dict get $raw values $name]
    }
    if {[dict size $totals] == 0} { error "no device noise in the run: was pts_per_summary 1 given?" }
    return $totals
}

# Shares of F - 1 at each point: a device's output noise squared over the source's own at T0,
# which is 4 k T0 Rs times the power gain onoise^2 / inoise^2. Groups is a list of NAME PATTERN
# pairs (glob on the device name, first match wins); what no pattern takes goes to "rest".
# Returns a dict: frequency, factor_minus_1 (from inoise), sum (of the shares), shares (group -> list).
proc noise::budget {raw rs groups} {
    variable boltzmann
    variable t0
    set totals [noise::device_totals $raw]
    set shares [dict create]
    foreach {group pattern} $groups { dict set shares $group {} }
    dict set shares rest {}

    set frequency [dict get $raw values frequency]
    set inoise [dict get $raw values inoise_spectrum]
    set onoise [dict get $raw values onoise_spectrum]
    set used [dict create]
    set factors {}
    set sums {}
    for {set point 0} {$point < [llength $frequency]} {incr point} {
        set in [lindex $inoise $point]
        set out [lindex $onoise $point]
        if {$in <= 0.0 || $out <= 0.0} { error "no noise at [lindex $frequency $point] Hz" }
        set source [expr {4.0 * $boltzmann * $t0 * $rs * $out * $out / ($in * $in)}]
        set sum [dict create]
        dict for {device densities} $totals {
            set group rest
            foreach {name pattern} $groups {
                if {[string match $pattern $device]} { set group $name; dict set used $name 1; break }
            }
            set density [lindex $densities $point]
            if {![dict exists $sum $group]} { dict set sum $group 0.0 }
            dict set sum $group [expr {[dict get $sum $group] + $density * $density / $source}]
        }
        set total 0.0
        dict for {group value} $shares {
            set share [expr {[dict exists $sum $group] ? [dict get $sum $group] : 0.0}]
            dict lappend shares $group $share
            set total [expr {$total + $share}]
        }
        lappend factors [expr {$in * $in / (4.0 * $boltzmann * $t0 * $rs)}]
        lappend sums $total
    }
    foreach {name pattern} $groups {
        if {![dict exists $used $name]} { error "the group $name ($pattern) takes no device" }
    }
    dict create frequency $frequency factor_minus_1 $factors sum $sums shares $shares
}

# Options of the noise bench's post step, merged over their defaults
proc noise::post_options {words} {
    set defaults [dict create rs 50.0 sheet 48.0 finger_w 5.0 finger_l 0.15 fingers "" gate_term 1 lm_short 1 \
        folder ""]
    if {[llength $words] % 2} { error "options come in pairs" }
    foreach key [dict keys $words] {
        if {![dict exists $defaults $key]} { error "unknown option $key" }
    }
    set options [dict merge $defaults $words]
    if {[dict get $options gate_term] && ![string is integer -strict [dict get $options fingers]]} {
        error "the gate term needs M1's finger count"
    }
    return $options
}

# Noise figure curves of one run folder as the post step gives them, {frequency nf_db} pairs: built (as
# built) and, with lm_short, shorted (the midpoint inductor shorted). rg is M1's gate resistance, 0
# without the gate term.
proc noise::post_curves {options temp_k} {
    set folder [dict get $options folder]
    set rs [dict get $options rs]
    set use_gate [dict get $options gate_term]
    set rg 0.0
    set gain {}
    if {$use_gate} {
        set rg [noise::gate_resistance [dict get $options sheet] [dict get $options finger_w] \
            [dict get $options finger_l] [dict get $options fingers]]
        set gain [table::read_wrdata [file join $folder gain1.txt]]
    }
    set curves [dict create rg $rg]
    set files {built inoise.txt}
    if {[dict get $options lm_short]} { lappend files shorted inoise_lm_short.txt }
    foreach {name file} $files {
        set curve {}
        foreach pair [table::read_wrdata [file join $folder $file]] {
            lassign $pair freq density
            set factor [noise::factor $density $rs]
            if {$use_gate} {
                set factor [expr {$factor + [noise::gate_resistance_term $rg $rs $temp_k [table::at $gain $freq]]}]
            }
            lappend curve [list $freq [noise::db $factor]]
        }
        dict set curves $name $curve
    }
    return $curves
}
