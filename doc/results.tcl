# Writes the results table of README.md from the last sign-off run's spec/table.md.
# usage: tclsh doc/results.tcl [build/signoff/lna]
# The table between the two marker lines is generated; edit this script, not the table.

set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/lna"}]
set table_path [file join $run spec table.md]
set report_path [file join $run report.json]
foreach path [list $table_path $report_path README.md] {
    if {![file exists $path]} { puts stderr "results: $path is missing"; exit 1 }
}

set channel [open $table_path]
set table [string trim [read $channel]]
close $channel

package require json
set channel [open $report_path]
set report [json::json2dict [read $channel]]
close $channel
set verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : "unknown"}]

set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

set begin "<!-- results: made by doc/results.tcl from the sign-off run; do not edit by hand -->"
set end "<!-- end of results -->"
set body "$begin\nFrom `signoff run signoff/lna.toml` on commit $commit$dirty, $stamp, verdict $verdict.\n\n$table\n$end"

set channel [open README.md]
set readme [read $channel]
close $channel
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { puts stderr "results: README.md has no results markers"; exit 1 }
set readme [string replace $readme $first [expr {$last + [string length $end] - 1}] $body]
set channel [open README.md w]
puts -nonewline $channel $readme
close $channel
puts "results: README.md table from $table_path (commit $commit$dirty)"
