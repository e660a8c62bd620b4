# Touchstone version 1 reader for two-port S-parameter files

source [file join [file dirname [info script]] complex.tcl]

namespace eval touchstone {}

# Returns a dict: z0, freq_ghz (list), s (list of {s11 s21 s12 s22}, each {re im}).
# Any line that is not a comment, the option line or numbers is an error naming the line,
# and so is a last point left short of its nine numbers.
proc touchstone::read_s2p {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set unit_scale {hz 1e-9 khz 1e-6 mhz 1e-3 ghz 1.0}
    set scale 1.0
    set format ma
    set z0 50.0
    set seen_option 0
    set pending {}
    set pending_line 0
    set freqs {}
    set points {}
    set number 0

    foreach line $lines {
        incr number
        set text [string trim [lindex [split $line !] 0]]
        if {$text eq ""} continue

        if {[string index $text 0] eq "#"} {
            if {$seen_option} { error "$path:$number: a second option line" }
            set seen_option 1
            set words [string tolower [lrange [regexp -all -inline {\S+} $text] 1 end]]
            for {set i 0} {$i < [llength $words]} {incr i} {
                set word [lindex $words $i]
                if {[dict exists $unit_scale $word]} {
                    set scale [dict get $unit_scale $word]
                } elseif {$word in {ri ma db}} {
                    set format $word
                } elseif {$word eq "s"} {
                } elseif {$word eq "r"} {
                    incr i
                    set z0 [lindex $words $i]
                    if {![string is double -strict $z0]} { error "$path:$number: bad reference impedance '$z0'" }
                } else {
                    error "$path:$number: option '$word' is not read here"
                }
            }
            continue
        }

        foreach token [regexp -all -inline {\S+} $text] {
            if {![string is double -strict $token]} {
                error "$path:$number: '$token' is not a number"
            }
            if {$pending eq {}} { set pending_line $number }
            lappend pending $token
            if {[llength $pending] == 9} {
                lappend freqs [expr {[lindex $pending 0] * $scale}]
                set parameters {}
                foreach {first second} [lrange $pending 1 end] {
                    lappend parameters [touchstone::to_complex $format $first $second]
                }
                lappend points $parameters
                set pending {}
            }
        }
    }

    if {$pending ne {}} {
        error "$path:$pending_line: point cut short ([llength $pending] of 9 numbers)"
    }
    if {!$seen_option} { error "$path: no option line" }
    if {[llength $points] == 0} { error "$path: no data" }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "$path: frequencies do not rise at point [expr {$i + 1}]"
        }
    }
    dict create z0 $z0 freq_ghz $freqs s $points
}

proc touchstone::to_complex {format first second} {
    switch -- $format {
        ri { cx::make $first $second }
        ma { cx::polar $first $second }
        db { cx::polar [expr {pow(10.0, $first / 20.0)}] $second }
    }
}
