# Post step of the compression bench: reads steps.txt in $SIGNOFF_DIR, or in the folder given

source [file join [file dirname [info script]] compression.tcl]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
if {[catch {
    set steps [table::read_wrdata [file join $folder steps.txt]]
    set point [compression::ip1db $steps]
} message]} {
    puts stderr "p1dbpost: $message"
    exit 1
}
puts [format "gain_small_db = %.3f" [lindex $steps 0 1]]
puts [format "ip1db_dbm = %.3f" $point]
