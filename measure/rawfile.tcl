# ngspice raw files written with filetype=ascii

namespace eval rawfile {}

# Returns a dict: names (in file order) and values (name -> list, one entry a point) of a real plot
proc rawfile::load {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set names {}
    set section header
    set values {}
    set column 0
    set number 0
    foreach line $lines {
        incr number
        switch -- $section {
            header {
                if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
                    error "$path:$number: only real plots are read, not '$flags'"
                }
                regexp {^No\. Variables:\s*(\d+)} $line -> count
                regexp {^No\. Points:\s*(\d+)} $line -> points
                if {[string match "Variables:*" $line]} { set section variables }
            }
            variables {
                if {[string match "Values:*" $line]} {
                    if {$count eq "" || $points eq "" || [llength $names] != $count} {
                        error "$path:$number: the header lists [llength $names] of '$count' variables"
                    }
                    foreach name $names { dict set values $name {} }
                    set section values
                    continue
                }
                if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> index name] || $index != [llength $names]} {
                    error "$path:$number: '$line' is not a variable line"
                }
                lappend names $name
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] == 0} continue
                if {[llength $words] != ($column == 0 ? 2 : 1)} { error "$path:$number: '$line' is not a value" }
                set value [lindex $words end]
                if {![string is double -strict $value]} { error "$path:$number: '$value' is not a number" }
                dict lappend values [lindex $names $column] $value
                set column [expr {($column + 1) % $count}]
            }
        }
    }
    if {$section ne "values"} { error "$path: no values" }
    if {$column != 0} { error "$path: the last point is cut short" }
    foreach name $names {
        if {[llength [dict get $values $name]] != $points} {
            error "$path: $name has [llength [dict get $values $name]] of $points points"
        }
    }
    return [dict create names $names values $values]
}
