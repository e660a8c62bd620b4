# One ngspice run of a command bench's deck, shared by every command bench

namespace eval ngspice {}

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
