# Post step of the twotone bench: reads tones.txt and tone_levels.txt in $SIGNOFF_DIR, or in the folder given

source [file join [file dirname [info script]] model_library.tcl]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
if {[catch {modelfit::intercept $folder} intercept]} {
    puts stderr "twotonepost: $intercept"
    exit 1
}
puts [modelfit::intercept_figures $intercept]
