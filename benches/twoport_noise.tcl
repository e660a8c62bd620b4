# Deck writing and runs shared by the cascade and views command benches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure cascade.tcl]
source [file join $root measure touchstone.tcl]
source [file join $root measure rawfile.tcl]
source [file join $root benches ngspice.tcl]

namespace eval twoport {}

# Source set for the noise fit, R L C in series (R in ohm, L in H, C in F), about this amplifier's
# Yopt near 20 mS. Its condition number is about 12 from 0.7 to 4.2 GHz. The 1 fH and 1 uF
# stand for a short and are kept in the source impedance, so the fit sees exactly what ran.
set twoport::sources {
    {50 1e-15 1e-6}
    {25 1e-15 1e-6}
    {100 1e-15 1e-6}
    {50 5e-9 1e-6}
    {50 1e-15 1e-12}
    {25 1e-15 3e-12}
    {100 3e-9 1e-6}
}

proc twoport::environment {} {
    ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
}

proc twoport::deck_head {title} {
    join [list $title {*}[ngspice::core_includes] ".options sparse" "" "Vdd vdd 0 {vdd}"] \n
}

# A noise source Vsrc_TAG in series with R, L and C (all noiseless) into node NODE. The 1 Gohm
# gives s2_in, which sits between two capacitors, a DC path. Without it the operating point
# fails and ngspice falls back on a transient one, which can leave the bias loops anywhere.
proc twoport::source_lines {tag node} {
    lassign [lindex $twoport::sources 0] r l c
    join [list "Vsrc_$tag src_$tag 0 dc 0 ac 1" \
        "Rsrc_$tag src_$tag srca_$tag $r noisy=0" \
        "Lsrc_$tag srca_$tag srcb_$tag $l" \
        "Csrc_$tag srcb_$tag $node $c" \
        "Rdc_$tag $node 0 1e9 noisy=0"] \n
}

# Control lines for one .noise run a source of the set, each written to TAG_K.raw. Every .noise
# run adds two plots (the spectra, then the integrated noise), so the spectra of run K sit in
# noise(2K-1) counted over the whole deck; first is the count of .noise runs made before.
proc twoport::noise_runs {tag output sweep first} {
    set lines {}
    set count $first
    set index 0
    foreach source $twoport::sources {
        lassign $source r l c
        lappend lines "alter Rsrc_$tag $r" "alter Lsrc_$tag $l" "alter Csrc_$tag $c"
        lappend lines "noise v($output) Vsrc_$tag $sweep"
        incr count
        lappend lines "setplot noise[expr {2 * $count - 1}]" "write ${tag}_$index.raw inoise_spectrum"
        incr index
    }
    join $lines \n
}

proc twoport::read_runs {folder tag} {
    set raws {}
    for {set index 0} {$index < [llength $twoport::sources]} {incr index} {
        lappend raws [rawfile::load [file join $folder ${tag}_$index.raw]]
    }
    return $raws
}

# Writes a deck into the run folder and runs it
proc twoport::simulate {folder name deck} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel
    ngspice::run $folder $name.sp
}

# Value of a figure at one of the swept frequencies
proc twoport::at {frequency values freq} {
    foreach f $frequency value $values {
        if {abs($f - $freq) <= 1e-6 * $freq} { return $value }
    }
    error "[expr {$freq / 1e9}] GHz is not a point of the sweep"
}
