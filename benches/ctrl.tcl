# Command bench: lna_ctrl against its self-checking testbench in Icarus, at 19.2 and 52 MHz

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "ctrl: $message"
    exit 1
}

# run folder: signoff's, or one named by hand
if {$argc > 1} { fail "usage: tclsh benches/ctrl.tcl ?folder?" }
if {$argc == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no run folder: SIGNOFF_DIR is not set and none was given"
}
if {![file isdirectory $folder]} { fail "$folder is not a folder" }
set folder [file normalize $folder]
cd $folder

# compile
set image [file join $folder lna_ctrl_tb.vvp]
set log [file join $folder compile.log]
file delete -force $image
set sources [list [file join $root rtl lna_ctrl.sv] [file join $root benches lna_ctrl_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log} message]} { fail "iverilog: $message, see $log" }
if {![file exists $image]} { fail "iverilog wrote no $image" }

# one run a clock; every line of its output must be a case, a failure or the total
set failures 0
set cases 0
foreach khz {19200 52000} {
    set log [file join $folder run_$khz.log]
    if {[catch {exec vvp -n $image +clock_khz=$khz >& $log} message]} { fail "vvp at $khz kHz: $message, see $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set case_count 0
    set case_failures 0
    set total {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^case \w+ at [0-9.]+ MHz: failures (\d+)$} $line - count]} {
            incr case_count
            incr case_failures $count
        } elseif {[regexp {^failure in \w+ at [0-9.]+ MHz, } $line]} {
            continue
        } elseif {[regexp {^total at [0-9.]+ MHz: failures (\d+), cases (\d+)$} $line - count run]} {
            if {$total ne {}} { fail "two totals in $log" }
            set total [list $count $run]
        } else {
            fail "unparsed line in $log: '$line'"
        }
    }
    if {$total eq {}} { fail "no total in $log" }
    lassign $total count run
    if {$run != $case_count || $count != $case_failures || $run == 0} {
        fail "total in $log ($count failures, $run cases) does not match its case lines ($case_failures, $case_count)"
    }
    incr failures $count
    incr cases $run
}

puts "ctrl_failures = $failures"
puts "ctrl_cases = $cases"
