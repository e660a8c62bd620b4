# Writes the results tables of README.md from the last sign-off run of each configuration.
# usage: tclsh doc/results.tcl [build/signoff]
# The text between the two marker lines is generated; edit this script, not the tables.

package require json

set root [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]
set configs {
    lna {every row of the specification, on the extracted core}
    lna_schematic {figures that need the schematic's devices}
    lna_core {the drawn core alone: DRC, LVS and one row}
}
if {![file exists README.md]} { puts stderr "results: README.md is missing"; exit 1 }

source [file join [file dirname [info script]] datasheet.tcl]
set commit [datasheet::git_commit]

set sections {}
foreach {name purpose} $configs {
    set run [file join $root $name]
    set table_path [file join $run spec table.md]
    set report_path [file join $run report.json]
    foreach path [list $table_path $report_path] {
        if {![file exists $path]} { puts stderr "results: $path is missing"; exit 1 }
    }
    set channel [open $table_path]
    set table [string trim [read $channel]]
    close $channel
    set channel [open $report_path]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report verdict]} { puts stderr "results: $report_path has no verdict"; exit 1 }
    set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    lappend sections "### signoff/$name.toml, $purpose\n\nFrom `signoff run signoff/$name.toml` on commit\
$commit, $stamp, verdict [dict get $report verdict].\n\n$table"
}

set begin "<!-- results: made by doc/results.tcl from the sign-off runs; do not edit by hand -->"
set end "<!-- end of results -->"
set body "$begin\n[join $sections \n\n]\n$end"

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
puts "results: README.md tables from $root (commit $commit)"
