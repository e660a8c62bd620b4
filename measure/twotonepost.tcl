# Post step of the twotone bench: reads tones.txt and tone_levels.txt in $SIGNOFF_DIR, or in the folder given

source [file join [file dirname [info script]] modelfit.tcl]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
if {[catch {modelfit::intercept $folder} intercept]} {
    puts stderr "twotonepost: $intercept"
    exit 1
}
puts [format "iip3_dbm = %.3f" [dict get $intercept iip3_dbm]]
puts [format "iip3_level_dbm = %.1f" [dict get $intercept level_dbm]]
puts [format "iip3_fundamental_slope = %.3f" [dict get $intercept fundamental_slope]]
puts [format "iip3_im3_slope = %.3f" [dict get $intercept im3_slope]]
