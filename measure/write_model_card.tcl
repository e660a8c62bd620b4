# Fits model/lna.va in both modes to the transistor runs in a folder and writes its .model card
# usage: tclsh measure/write_model_card.tcl FOLDER [CARD]

source [file join [file dirname [info script]] model_library.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh measure/write_model_card.tcl FOLDER \[CARD\]"
    exit 2
}
set folder [lindex $argv 0]
set card [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $folder lna_model.spice]}]

if {[catch {
    set params [modelfit::fit_folder $folder 2.4e9]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed corner"}]
    modelfit::write_card $card lna_fit $params "fitted to the extracted core at $corner, high gain and bypass"
} message]} {
    puts stderr "write_model_card: $message"
    exit 1
}
