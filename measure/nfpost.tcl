# Post step of the noise bench: noise figure over the band, its slope, and the midpoint inductor's share
# Reads inoise.txt (as built), inoise_lm_short.txt (midpoint inductor shorted) and gain1.txt
# (stage-1 gain, v(xdut.interstage) over v(in) at the input port) in $SIGNOFF_DIR, or in the folder given.
# usage: tclsh measure/nfpost.tcl fingers N [finger_w UM finger_l UM sheet OHM] [folder DIR]
#        tclsh measure/nfpost.tcl gate_term 0 lm_short 0 folder DIR   (a passive network with neither)

source [file join [file dirname [info script]] noise.tcl]

if {[catch {noise::post_options $argv} options]} { puts stderr "nfpost: $options"; exit 2 }
if {[dict get $options folder] eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} { puts stderr "nfpost: no folder and no SIGNOFF_DIR"; exit 2 }
    dict set options folder $env(SIGNOFF_DIR)
}
set temp_k [expr {([info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27.0) + 273.15}]

if {[catch {
    set curves [noise::post_curves $options $temp_k]
    set built [dict get $curves built]
    set worst -Inf
    foreach pair $built { set worst [expr {max($worst, [lindex $pair 1])}] }
    set nf_2g [table::at $built 2.0e9]
    set nf_4g2 [table::at $built 4.2e9]
    if {[dict exists $curves shorted]} {
        set lm_gain [expr {[table::at [dict get $curves shorted] 4.2e9] - $nf_4g2}]
    }
} message]} {
    puts stderr "nfpost: $message"
    exit 1
}

puts [format "nf_max_db = %.4f" $worst]
puts [format "nf_2g_db = %.4f" $nf_2g]
puts [format "nf_4g2_db = %.4f" $nf_4g2]
puts [format "nf_slope_db = %.4f" [expr {$nf_4g2 - $nf_2g}]]
if {[dict get $options gate_term]} { puts [format "rg1_ohm = %.4f" [dict get $curves rg]] }
if {[info exists lm_gain]} { puts [format "nf_lm_gain_db = %.4f" $lm_gain] }
