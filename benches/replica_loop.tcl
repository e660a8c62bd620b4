# Command bench: return ratio of M3's replica loop, broken at the replica's gate, inside the whole amplifier
# usage (from signoff, cell lna_bias_dist): tclsh benches/replica_loop.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure loop.tcl]
source [file join $root benches ngspice.tcl]

proc fail {message} {
    puts stderr "replica_loop: $message"
    exit 1
}

if {[catch {ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}} message]} { fail $message }
set folder $env(SIGNOFF_DIR)

# The loop is opened for AC only: a large inductor keeps the DC path from the loop amplifier's
# output to the replica's gate, and the test signal reaches the gate through a large capacitor.
set channel [open $env(SIGNOFF_NETLIST)]
set lines [split [read $channel] \n]
close $channel
set inside 0
set broken 0
set patched {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [lindex $words 1] eq "lna_bias_dist"} { set inside 1 }
    if {$inside && [string toupper [lindex $words 0]] eq "XM3R"} {
        if {[lindex $words 2] ne "g3"} { fail "XM3R's gate is [lindex $words 2], not g3" }
        set line [join [lreplace $words 2 2 g3_loop]]
        incr broken
    }
    if {$inside && $first eq ".ends"} {
        lappend patched "Lbreak g3 g3_loop 1e6" "Cinject g3_loop inject 1" "Vinject inject 0 dc 0 ac 1"
        set inside 0
    }
    lappend patched $line
}
if {$broken != 1} { fail "found XM3R in lna_bias_dist $broken times, not once" }
set channel [open [file join $folder bias_dist_open.spice] w]
puts $channel [join $patched \n]
close $channel

set deck [file join $folder replica_loop.sp]
set channel [open $deck w]
puts $channel "Replica loop of stage 2, return ratio at the replica gate"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include [file join $folder bias_dist_open.spice]"
foreach name {inductor_q10 lna_stage1 lna_stage2 lna_bias lna_bypass lna_core lna} {
    puts $channel ".include [file join $root circuits $name.spice]"
}
puts $channel ".include [file join $root benches high_gain.inc]"
puts $channel {
Vdd vdd 0 {vdd}
Rsrc in 0 50
Xdut in out vdd 0 en mute byp byp_n lna
Rload out 0 50

.control
op
ac dec 20 1 1e10
let rr = -v(xdut.xcore.xdist.g3) / v(xdut.xcore.xdist.g3_loop)
let gain_db = db(rr)
let phase_deg = cph(rr) * 180 / pi
wrdata loop_gain.txt gain_db
wrdata loop_phase.txt phase_deg
.endc
.end}
close $channel

if {[catch {ngspice::run $folder replica_loop.sp} message]} { fail $message }
cd $folder

if {[catch {loop::margin [table::read_wrdata loop_gain.txt] [table::read_wrdata loop_phase.txt]} result]} {
    fail $result
}
puts [format "replica_loop_dc_db = %.2f" [dict get $result dc_gain_db]]
puts [format "replica_loop_unity_mhz = %.4g" [expr {[dict get $result unity_hz] / 1e6}]]
puts [format "replica_loop_pm_deg = %.2f" [dict get $result margin_deg]]
