# Writes the results tables of README.md from the last sign-off run of each configuration.
# usage: tclsh doc/results.tcl [build/signoff]
# The text between the two marker lines is generated; edit this script, not the tables.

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
    if {[catch {
        set table [string trim [datasheet::read_text $table_path]]
        set report [datasheet::read_report [file join $run report.json]]
    } message]} {
        puts stderr "results: $message"
        exit 1
    }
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
