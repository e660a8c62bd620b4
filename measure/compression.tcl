# Input 1 dB compression point from a power staircase

source [file join [file dirname [info script]] table.tcl]

namespace eval compression {}

# steps: {pin_dbm gain_db} pairs with rising input power. The small-signal gain is that of the
# first step; the point is interpolated where the gain first falls 1 dB below it.
proc compression::ip1db {steps} {
    if {[llength $steps] < 3} { error "a staircase needs at least three steps" }
    set small [lindex $steps 0 1]
    set previous {}
    foreach step $steps {
        lassign $step pin gain
        if {$previous ne {} && $pin <= [lindex $previous 0]} { error "input power does not rise at $pin dBm" }
        if {$gain <= $small - 1.0} {
            if {$previous eq {}} { error "compressed at the first step" }
            lassign $previous p0 g0
            return [expr {$p0 + ($pin - $p0) * ($small - 1.0 - $g0) / ($gain - $g0)}]
        }
        set previous $step
    }
    error "gain never fell 1 dB below [format %.2f $small] dB up to $pin dBm"
}
