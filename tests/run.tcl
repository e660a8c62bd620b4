# Runs every tests/*.test file and closes with "N passed, N failed".
# A failure named in tests/misses is a listed miss: counted and printed, and the exit stays 0.

package require tcltest
set here [file dirname [file normalize [info script]]]
cd $here

tcltest::configure -testdir $here -tmpdir [file join [pwd] .. build tests] -singleproc 1 -verbose {pass fail}
file mkdir [tcltest::configure -tmpdir]


set misses {}
if {[file exists misses]} {
    set channel [open misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([\w-]+)\s} $line -> name]} { lappend misses $name }
    }
    close $channel
}

proc tcltest::cleanupTestsHook {} {}
set failed_names {}
set passed 0
set failed 0
foreach file [lsort [glob *.test]] {
    set output [exec tclsh $file -tmpdir [tcltest::configure -tmpdir] -verbose {pass fail} 2>@1]
    puts $output
    incr passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $output]
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $output] {
        lappend failed_names $name
    }
    if {[regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)} $output -> skipped] && $skipped > 0} {
        puts "$file: $skipped cases skipped, which counts as a failure here"
        lappend failed_names "$file:skipped"
    }
}
set failed_names [lsort -unique $failed_names]
set failed [llength $failed_names]
set unlisted {}
foreach name $failed_names {
    if {$name in $misses} { puts "listed miss: $name" } else { lappend unlisted $name }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
