# Tables of {x y} pairs written by ngspice's wrdata

namespace eval table {}

# Reads a file of numbers a line, such as ngspice's wrdata output: returns a list of rows of the first
# width numbers of each line that is not blank. A line with fewer words, or with more where exact is true,
# or with a word among them that is not a number, fails with its line number.
proc table::read_rows {path width description {exact true}} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] < $width || ($exact && [llength $words] != $width)} {
            error "$path:$number: '$line' is not $description"
        }
        set row [lrange $words 0 [expr {$width - 1}]]
        foreach word $row {
            if {![string is double -strict $word]} {
                error "$path:$number: '$line' is not $description: '$word' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$path: no data" }
    return $rows
}

# Reads ngspice wrdata output of real vectors: returns {x y} pairs of the first vector
proc table::read_wrdata {path} {
    table::read_rows $path 2 "a pair of numbers" false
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
