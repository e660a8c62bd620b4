# Phase margin of a negative-feedback loop from its return ratio

source [file join [file dirname [info script]] table.tcl]

namespace eval loop {}

# gain_db and phase_deg are {frequency value} pairs on the same rising frequencies, the phase
# continuous and near 0 at the first point (a return ratio that is positive at low frequency).
# Returns a dict: dc_gain_db, unity_hz (first fall through 0 dB, interpolated in log frequency)
# and margin_deg (180 plus the phase there).
proc loop::margin {gain_db phase_deg} {
    if {[llength $gain_db] != [llength $phase_deg]} {
        error "gain has [llength $gain_db] points and phase [llength $phase_deg]"
    }
    if {[llength $gain_db] < 2} { error "a loop sweep needs at least two points" }
    lassign [lindex $gain_db 0] first_hz first_db
    lassign [lindex $phase_deg 0] -> first_phase
    if {$first_db <= 0.0} { error "no loop gain at [format %.3g $first_hz] Hz ($first_db dB)" }
    if {abs($first_phase) > 90.0} {
        error "return ratio has phase $first_phase deg at [format %.3g $first_hz] Hz: not negative feedback"
    }

    set previous {}
    foreach gain $gain_db phase $phase_deg {
        lassign $gain hz db
        if {[lindex $phase 0] != $hz} { error "gain and phase differ in frequency at $hz Hz" }
        if {$previous ne {}} {
            lassign $previous previous_hz previous_db previous_phase
            if {$hz <= $previous_hz} { error "frequency does not rise at $hz Hz" }
            if {$db <= 0.0} {
                set share [expr {$previous_db / ($previous_db - $db)}]
                set unity [expr {exp(log($previous_hz) + $share * (log($hz) - log($previous_hz)))}]
                set at_unity [expr {$previous_phase + $share * ([lindex $phase 1] - $previous_phase)}]
                return [dict create dc_gain_db $first_db unity_hz $unity margin_deg [expr {180.0 + $at_unity}]]
            }
        }
        set previous [list $hz $db [lindex $phase 1]]
    }
    error "loop gain stays above 0 dB up to [lindex $previous 0] Hz"
}
