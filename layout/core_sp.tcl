# Runs benches/sp.sp on the extracted lna_core, less what probes inside the core
#
# The extracted core is flat and its devices are renumbered, so the deck's device probes
# (@m.xdut.xcore...) and inner-net probes (v(xdut.xcore...)) have nothing to read. Those
# lines are left out, with every let, set and echo that rests on them; the rest of the deck
# runs as written, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

set root [pwd]
set dir $env(SIGNOFF_DIR)

set channel [open benches/sp.sp]
set lines [split [read $channel] "\n"]
close $channel

set kept [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
set lost {}
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+\.\./circuits/lna_core\.spice} $line]} {
        lappend kept ".include $env(SIGNOFF_NETLIST)"
        continue
    }
    regsub {^(\.include\s+)\.\./} $line "\\1$root/" line
    set inner [regexp {xdut\.xcore\.} $line]
    foreach name $lost {
        if {[regexp "(^|\[^\\w.\])\\$?&?${name}(\[^\\w.\]|$)" $line]} { set inner 1 }
    }
    if {$inner} {
        if {[regexp {^\s*(?:let|set)\s+(\w+)} $line -> name]} { lappend lost $name }
        continue
    }
    lappend kept $line
}

set deck [file join $dir core_sp.sp]
set channel [open $deck w]
puts $channel [join $kept "\n"]
close $channel

set log [file join $dir core_sp.log]
catch {exec ngspice -b $deck > $log 2>@1}
set channel [open $log]
set text [read $channel]
close $channel
if {[regexp -line {^Error:.*$} $text error] || ![regexp {s21_min_db = } $text]} {
    puts stderr "ngspice failed on $deck: [expr {[info exists error] ? $error : {no s21_min_db}}]"
    exit 1
}
foreach line [split $text "\n"] {
    if {[regexp {^\w+ = \S+$} $line]} { puts $line }
}
