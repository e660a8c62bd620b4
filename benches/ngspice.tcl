# Shared by every command bench: the settings that signoff gives, the deck's include lines and one
# ngspice run

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Fails unless every variable in NAMES is set and not empty, the header and netlist files that signoff
# names can be read, and the run folder is a folder
proc ngspice::environment {names} {
    global env
    set missing {}
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} { lappend missing $name }
    }
    if {$missing ne {}} { error "not set: [join $missing {, }]" }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {$name in $names && ![file readable $env($name)]} { error "$name: $env($name) cannot be read" }
    }
    if {"SIGNOFF_DIR" in $names && ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR: $env(SIGNOFF_DIR) is not a folder"
    }
}

# The include lines of a deck on lna: the corner's models, the bench's netlist of lna_core (extracted or
# schematic), the midpoint inductor, the top level and, unless told otherwise, the control pins held in
# high gain
proc ngspice::core_includes {{high_gain true}} {
    global env
    variable root
    set lines [list ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root circuits inductor_q10.spice]" \
        ".include [file join $root circuits lna.spice]"]
    if {$high_gain} { lappend lines ".include [file join $root benches high_gain.inc]" }
    return $lines
}

# Runs DECK (a file in FOLDER) there on one thread, with its log beside it as DECK's name .log, and
# returns the seconds it took. A non-zero exit fails the run, and so does any log line that names an
# error, an aborted analysis, a singular matrix, failed stepping or an operating point that needed the
# transient fallback, because ngspice carries on after most of these with stale or wrong results.
proc ngspice::run {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set ::env(OMP_NUM_THREADS) 1
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} { error "ngspice failed on $deck, see $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|simulation\(s\) aborted|doAnalyses: |singular matrix|stepping failed|transient op started} $line]} {
            error "$deck: '$line' in $log"
        }
    }
    return $seconds
}
