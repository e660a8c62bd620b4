# Post step of the noise budget bench: each group's share of F - 1 at each frequency of the run
# Reads budget.raw (ascii, pts_per_summary 1) and gain1.txt (stage-1 gain from M1's gate) in $SIGNOFF_DIR
# or the folder given.
# usage: tclsh measure/budgetpost.tcl [fingers N finger_w UM finger_l UM sheet OHM] [rs OHM] [folder DIR]
#                                    group NAME PATTERN [group NAME PATTERN ...]

source [file join [file dirname [info script]] noise.tcl]
source [file join [file dirname [info script]] rawfile.tcl]

set options [dict create rs 50.0 sheet 48.0 finger_w 5.0 finger_l 0.15 fingers "" \
    folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]]
set groups {}
set words $argv
while {[llength $words]} {
    set words [lassign $words key]
    if {$key eq "group"} {
        if {[llength $words] < 2} { puts stderr "budgetpost: group needs a name and a pattern"; exit 2 }
        set words [lassign $words name pattern]
        lappend groups $name $pattern
    } elseif {[dict exists $options $key] && [llength $words]} {
        set words [lassign $words value]
        dict set options $key $value
    } else {
        puts stderr "budgetpost: unknown or incomplete option $key"
        exit 2
    }
}
set folder [dict get $options folder]
if {$folder eq ""} { puts stderr "budgetpost: no folder and no SIGNOFF_DIR"; exit 2 }
set temp_k [expr {([info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27.0) + 273.15}]
set fingers [dict get $options fingers]

if {[catch {
    set budget [noise::budget [rawfile::load [file join $folder budget.raw]] [dict get $options rs] $groups]
    if {$fingers ne ""} {
        set rg [noise::gate_resistance [dict get $options sheet] [dict get $options finger_w] \
            [dict get $options finger_l] $fingers]
        set gain [table::read_wrdata [file join $folder gain1.txt]]
    }
    set worst_error 0.0
    set index 0
    set rows {}
    foreach frequency [dict get $budget frequency] factor [dict get $budget factor_minus_1] \
            sum [dict get $budget sum] {
        set worst_error [expr {max($worst_error, abs($sum - $factor) / $factor * 100.0)}]
        set tag [string map {. g} [format %g [expr {$frequency / 1e9}]]]
        if {![string match *g* $tag]} { append tag g }
        dict for {group values} [dict get $budget shares] {
            lappend rows [format "share_%s_%s = %.4f" $group $tag [lindex $values $index]]
        }
        if {$fingers ne ""} {
            set term [noise::gate_resistance_term $rg [dict get $options rs] $temp_k [table::at $gain $frequency]]
            lappend rows [format "share_m1_gate_%s = %.4f" $tag $term]
            set factor [expr {$factor + $term}]
        }
        lappend rows [format "f_minus_1_%s = %.4f" $tag $factor]
        lappend rows [format "nf_%s_db = %.4f" $tag [noise::db [expr {1.0 + $factor}]]]
        incr index
    }
} message]} {
    puts stderr "budgetpost: $message"
    exit 1
}
puts [join $rows \n]
puts [format "budget_error_pct = %.4f" $worst_error]
