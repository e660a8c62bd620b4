# Tables of {x y} pairs written by ngspice's wrdata

namespace eval table {}

# Reads ngspice wrdata output of real vectors: returns {x y} pairs of the first vector
proc table::read_wrdata {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pairs {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        lassign $words x y
        if {[llength $words] < 2 || ![string is double -strict $x] || ![string is double -strict $y]} {
            error "$path:$number: '$line' is not a pair of numbers"
        }
        lappend pairs [list $x $y]
    }
    if {[llength $pairs] == 0} { error "$path: no data" }
    return $pairs
}

# Linear interpolation in a list of {x y} pairs with rising x; the point must lie inside
proc table::at {pairs x} {
    set previous {}
    foreach pair $pairs {
        lassign $pair px py
        if {abs($px - $x) <= 1e-9 * abs($x)} { return $py }
        if {$previous ne {} && $px > $x} {
            lassign $previous qx qy
            return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
        }
        set previous $pair
    }
    error "$x lies outside the sweep"
}
