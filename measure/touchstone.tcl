# Touchstone version 1 files for two-ports: reader and writer

source [file join [file dirname [info script]] complex.tcl]

namespace eval touchstone {}

# Returns a dict: z0, freq_ghz (list), s (list of {s11 s21 s12 s22}, each {re im}) and noise
# (list of {freq_ghz nfmin_db gamma_mag gamma_deg rn_normalized}, empty without a noise section).
# Any line that is not a comment, the option line or numbers is an error naming the line,
# and so is a last point left short of its nine numbers.
# The noise section begins at the first point whose frequency does not rise, and each of its
# lines must hold exactly five numbers.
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
    set noise {}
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

        set tokens [regexp -all -inline {\S+} $text]
        foreach token $tokens {
            if {![string is double -strict $token]} {
                error "$path:$number: '$token' is not a number"
            }
        }
        if {$noise ne {} || ($pending eq {} && $freqs ne {} && [lindex $tokens 0] * $scale <= [lindex $freqs end])} {
            set row [touchstone::noise_row $path $number $tokens $scale]
            if {$noise ne {} && [lindex $row 0] <= [lindex $noise end 0]} {
                error "$path:$number: noise frequencies do not rise"
            }
            lappend noise $row
            continue
        }
        foreach token $tokens {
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
    dict create z0 $z0 freq_ghz $freqs s $points noise $noise
}

proc touchstone::noise_row {path number tokens scale} {
    if {[llength $tokens] != 5} {
        error "$path:$number: a noise line holds 5 numbers, not [llength $tokens]"
    }
    lassign $tokens freq nfmin_db gamma_mag gamma_deg rn
    if {$nfmin_db < 0.0 || $gamma_mag < 0.0 || $gamma_mag >= 1.0 || $rn < 0.0} {
        error "$path:$number: '$tokens' is no set of noise parameters"
    }
    list [expr {$freq * $scale}] $nfmin_db $gamma_mag $gamma_deg $rn
}

# Fmin, Rn (ohm) and Yopt (siemens) of a noise row
proc touchstone::noise_parameters {row z0} {
    lassign $row freq nfmin_db gamma_mag gamma_deg rn
    set gamma [cx::polar $gamma_mag $gamma_deg]
    set yopt [cx::div [cx::sub {1.0 0.0} $gamma] [cx::mul [cx::make $z0] [cx::add {1.0 0.0} $gamma]]]
    dict create fmin [expr {pow(10.0, $nfmin_db / 10.0)}] rn [expr {$rn * $z0}] yopt $yopt
}

# Writes a version 1 file in GHz and RI; noise rows as read_s2p returns them
proc touchstone::write_s2p {path z0 freq_ghz s {noise {}} {comment {}}} {
    set channel [open $path w]
    foreach line [split $comment \n] { puts $channel "! $line" }
    puts $channel "# GHz S RI R $z0"
    foreach freq $freq_ghz point $s {
        set numbers [list [format %.9g $freq]]
        foreach parameter $point { lappend numbers {*}[lmap x $parameter { format %.9g $x }] }
        puts $channel [join $numbers " "]
    }
    if {$noise ne {}} { puts $channel "! noise: GHz, NFmin dB, |Gamma_opt|, angle deg, Rn/$z0" }
    foreach row $noise {
        lassign $row freq nfmin_db gamma_mag gamma_deg rn
        puts $channel [format "%.9g %.6f %.6f %.4f %.6f" $freq $nfmin_db $gamma_mag $gamma_deg $rn]
    }
    close $channel
}

# A noise row from Fmin, Rn and Yopt
proc touchstone::noise_row_from {freq_ghz parameters z0} {
    set y [cx::mul [dict get $parameters yopt] [cx::make $z0]]
    set gamma [cx::div [cx::sub {1.0 0.0} $y] [cx::add {1.0 0.0} $y]]
    list $freq_ghz [expr {10.0 * log10([dict get $parameters fmin])}] [cx::abs $gamma] [cx::phase_deg $gamma] \
        [expr {[dict get $parameters rn] / $z0}]
}

proc touchstone::to_complex {format first second} {
    switch -- $format {
        ri { cx::make $first $second }
        ma { cx::polar $first $second }
        db { cx::polar [expr {pow(10.0, $first / 20.0)}] $second }
    }
}
