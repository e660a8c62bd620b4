# Post step of the noise bench: noise figure over the band, its slope, and the midpoint inductor's share
# Reads inoise.txt (as built), inoise_lm_short.txt (midpoint inductor shorted) and gain1.txt
# (stage-1 gain from M1's gate) in $SIGNOFF_DIR, or in the folder given.
# usage: tclsh measure/nfpost.tcl fingers N [finger_w UM finger_l UM sheet OHM] [folder DIR]
#        tclsh measure/nfpost.tcl gate_term 0 lm_short 0 folder DIR   (a passive network with neither)

source [file join [file dirname [info script]] noise.tcl]

if {[llength $argv] % 2} { puts stderr "nfpost: options come in pairs"; exit 2 }
set defaults [dict create rs 50.0 sheet 48.0 finger_w 5.0 finger_l 0.15 fingers "" gate_term 1 lm_short 1 \
    folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]]
set options [dict merge $defaults $argv]
foreach key [dict keys $options] {
    if {![dict exists $defaults $key]} { puts stderr "nfpost: unknown option $key"; exit 2 }
}
set folder [dict get $options folder]
if {$folder eq ""} { puts stderr "nfpost: no folder and no SIGNOFF_DIR"; exit 2 }
if {[dict get $options gate_term] && ![string is integer -strict [dict get $options fingers]]} {
    puts stderr "nfpost: the gate term needs M1's finger count"
    exit 2
}
set temp_k [expr {([info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27.0) + 273.15}]
set rs [dict get $options rs]

proc nf_curve {path rs gain rg temp_k use_gate} {
    set curve {}
    foreach pair [table::read_wrdata $path] {
        lassign $pair freq density
        set factor [noise::factor $density $rs]
        if {$use_gate} {
            set factor [expr {$factor + [noise::gate_resistance_term $rg $rs $temp_k [table::at $gain $freq]]}]
        }
        lappend curve [list $freq [noise::db $factor]]
    }
    return $curve
}

if {[catch {
    set use_gate [dict get $options gate_term]
    set rg 0.0
    set gain {}
    if {$use_gate} {
        set rg [noise::gate_resistance [dict get $options sheet] [dict get $options finger_w] \
            [dict get $options finger_l] [dict get $options fingers]]
        set gain [table::read_wrdata [file join $folder gain1.txt]]
    }
    set built [nf_curve [file join $folder inoise.txt] $rs $gain $rg $temp_k $use_gate]
    set worst -Inf
    foreach pair $built { set worst [expr {max($worst, [lindex $pair 1])}] }
    set nf_2g [table::at $built 2.0e9]
    set nf_4g2 [table::at $built 4.2e9]
    if {[dict get $options lm_short]} {
        set shorted [nf_curve [file join $folder inoise_lm_short.txt] $rs $gain $rg $temp_k $use_gate]
        set lm_gain [expr {[table::at $shorted 4.2e9] - $nf_4g2}]
    }
} message]} {
    puts stderr "nfpost: $message"
    exit 1
}

puts [format "nf_max_db = %.4f" $worst]
puts [format "nf_2g_db = %.4f" $nf_2g]
puts [format "nf_4g2_db = %.4f" $nf_4g2]
puts [format "nf_slope_db = %.4f" [expr {$nf_4g2 - $nf_2g}]]
if {$use_gate} { puts [format "rg1_ohm = %.4f" $rg] }
if {[info exists lm_gain]} { puts [format "nf_lm_gain_db = %.4f" $lm_gain] }
