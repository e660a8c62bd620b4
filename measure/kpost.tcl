# Post step of the stability and stages benches: least K and greatest |delta| of a Touchstone file
# usage: tclsh measure/kpost.tcl FILE K_NAME DELTA_NAME  (FILE relative to $SIGNOFF_DIR)

source [file join [file dirname [info script]] touchstone.tcl]
source [file join [file dirname [info script]] stability.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: kpost.tcl FILE K_NAME DELTA_NAME"
    exit 2
}
lassign $argv name k_name delta_name
set path $name
if {[info exists env(SIGNOFF_DIR)]} { set path [file join $env(SIGNOFF_DIR) $name] }

if {[catch {stability::worst [touchstone::read_s2p $path]} worst]} {
    puts stderr "kpost: $worst"
    exit 1
}
puts [format "%s = %.6g" $k_name [dict get $worst k_min]]
puts [format "%s = %.6g" $delta_name [dict get $worst delta_max]]
puts [format "%s_ghz = %.4g" $k_name [dict get $worst k_freq_ghz]]
