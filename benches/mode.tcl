# Command bench: lna_ctrl co-simulated with the amplifier through reset, a change to bypass and a change
# back, with the 2.4 GHz tone only in short windows

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]

proc fail {message} {
    puts stderr "mode: $message"
    exit 1
}

# Logic timing: 52 MHz with a 4 us start-up wait (208 cycles). With mute released after it, stage 2
# takes about 3 us more to settle, because M3's gate recharges CF2 through its 3 kohm feed with the
# stage's gain, and high gain is due 12 us after the request.
set cycle [expr {1.0 / 52e6}]
set clock_phase [expr {0.25 * $cycle}]
set settle 208
set edge 0.2e-9
set vdd $env(SIGNOFF_VDD)

# Schedule: supply ramp with the logic in reset (bypass, muted), reset released, gain_step raised
# (to bypass) and lowered (to high gain)
set ramp 1e-6
set t_reset 2e-6
set t_bypass 16e-6
set t_high 20e-6
set t_end 34e-6
set bypass_deadline 1e-6
set high_gain_deadline 12e-6

# Tone: -36 dBm available, 16 samples a cycle, 4 cycles of lead-in before the 20 that are measured
set tone 2.4e9
set tone_peak 0.01
set lead_cycles 4
set measured_cycles 20
set tone_period [expr {1.0 / $tone}]
set window_length [expr {$measured_cycles * $tone_period}]

# Step held at 200 ps for 50 ns after each control edge, so that ringing at rfin is resolved
set fine_step 200e-12
set fine_span 50e-9

# Output edges of lna_ctrl, each {time pin level}. The third rising clock edge after reset is released
# or gain_step changes is the first that acts: two synchroniser stages, then the registered outputs.
proc first_edge {event} {
    global cycle clock_phase
    set edges [expr {ceil(($event - $clock_phase) / $cycle)}]
    expr {$clock_phase + ($edges + 2) * $cycle}
}

proc sequence_to_high_gain {start} {
    global cycle settle
    list [list $start en 1] \
        [list [expr {$start + ($settle + 1) * $cycle}] byp 0] \
        [list [expr {$start + ($settle + 2) * $cycle}] mute 0]
}

proc sequence_to_bypass {start} {
    global cycle
    list [list $start mute 1] \
        [list [expr {$start + $cycle}] byp 1] \
        [list [expr {$start + 2 * $cycle}] en 0]
}

set events [concat \
    [sequence_to_high_gain [first_edge $t_reset]] \
    [sequence_to_bypass [first_edge $t_bypass]] \
    [sequence_to_high_gain [first_edge $t_high]]]

# Measured windows: {name start}, each preceded by the lead-in
set windows [list \
    [list high_gain_reset [expr {$t_reset + $high_gain_deadline}]] \
    [list high_gain_before [expr {$t_bypass - $window_length - 2e-9}]] \
    [list bypass_deadline [expr {$t_bypass + $bypass_deadline}]] \
    [list bypass_before [expr {$t_high - $window_length - 2e-9}]] \
    [list high_gain_deadline [expr {$t_high + $high_gain_deadline}]]]

proc tone_pwl {} {
    global windows lead_cycles measured_cycles tone_period tone_peak
    set points [list 0 0]
    set samples [expr {16 * ($lead_cycles + $measured_cycles)}]
    foreach window $windows {
        set start [expr {[lindex $window 1] - $lead_cycles * $tone_period}]
        for {set k 0} {$k <= $samples} {incr k} {
            set value [expr {$tone_peak * sin(2.0 * acos(-1) * $k / 16.0)}]
            if {$k == 0 || $k == $samples} { set value 0 }
            lappend points [expr {$start + $k * $tone_period / 16.0}] $value
        }
    }
    return $points
}

proc marker_pwl {} {
    global events fine_step fine_span
    set times [lsort -real -unique [lmap event $events {lindex $event 0}]]
    set points [list 0 0]
    set last 0
    foreach time $times {
        for {set t [expr {max($time, $last + $fine_step)}]} {$t <= $time + $fine_span} {set t [expr {$t + $fine_step}]} {
            lappend points $t 0
            set last $t
        }
    }
    return $points
}

# PWL source lines, six time-value pairs a line
proc source_line {name nodes points} {
    set lines {}
    set line "$name $nodes pwl("
    set count 0
    foreach {time value} $points {
        if {$count == 6} {
            lappend lines $line
            set line "+"
            set count 0
        }
        append line [format " %.6e %.6g" $time $value]
        incr count
    }
    lappend lines "$line )"
    join $lines \n
}

# Quiet spans for the rfin check: from reset to the end, less each tone window and 10 ns after it
proc quiet_spans {} {
    global windows t_reset t_end lead_cycles tone_period window_length
    set spans {}
    set from [expr {$t_reset - 10e-9}]
    foreach window [lsort -real -index 1 $windows] {
        set start [expr {[lindex $window 1] - $lead_cycles * $tone_period}]
        lappend spans [list $from $start]
        set from [expr {[lindex $window 1] + $window_length + 10e-9}]
    }
    lappend spans [list $from $t_end]
    return $spans
}

# The kit's buf_2 from its standard-cell netlist: the logic's output stage, on the amplifier's supply
proc output_buffer {} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt sky130_fd_sc_hd__buf_2 (?:.*\n)*?\.ends} $text subckt]} {
        error "no sky130_fd_sc_hd__buf_2 in $library"
    }
    return $subckt
}

proc deck {} {
    global ramp vdd edge cycle clock_phase settle t_reset t_bypass t_high t_end windows window_length tone events
    set lines [list "LNA mode changes sequenced by lna_ctrl in co-simulation, tone only in windows" \
        {*}[ngspice::core_includes false] [output_buffer] "" \
        "Vdd vdd 0 pwl(0 0 [format %.6e $ramp] {vdd})" \
        [source_line Vtone "emf 0" [tone_pwl]] \
        "Rsrc emf in 50" \
        "Vamplifier vdd vdd_amplifier 0" \
        "Xdut in out vdd_amplifier 0 en mute byp byp_n lna" \
        "Rload out 0 50" "" \
        "* reset held low over the supply ramp, and the gain-step request" \
        [source_line Vrst_n "rst_n_drive 0" [list 0 0 $t_reset 0 [expr {$t_reset + $edge}] $vdd]] \
        [source_line Vgain_step "gain_step_drive 0" [list 0 0 $t_bypass 0 [expr {$t_bypass + $edge}] $vdd \
            $t_high $vdd [expr {$t_high + $edge}] 0]] \
        "ainputs \[rst_n_drive gain_step_drive\] \[rst_n gain_step\] input_bridge" \
        [format ".model input_bridge adc_bridge in_low=%.4g in_high=%.4g" [expr {0.5 * $vdd}] [expr {0.5 * $vdd}]] \
        "" "* clock" \
        "aclock clock_control clk clock" "Vclock_control clock_control 0 0" \
        [format ".model clock d_osc cntl_array=\[-1 1\] freq_array=\[%.6e %.6e\] duty_cycle=0.5 init_phase=%.4g rise_delay=%.3e fall_delay=%.3e" \
            [expr {1.0 / $cycle}] [expr {1.0 / $cycle}] [expr {360.0 * $clock_phase / $cycle}] $edge $edge] ""]

    # settle, most significant bit first
    set settle_bits {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [expr {($settle >> $bit) & 1 ? "high" : "low"}]
        lappend lines "asettle$bit settle$bit tie_$level"
        lappend settle_bits settle$bit
    }
    lappend lines ".model tie_high d_pullup" ".model tie_low d_pulldown" "" \
        "actrl \[clk rst_n gain_step $settle_bits\] \[en_logic mute_logic byp_logic byp_n_logic ready\] lna_ctrl" \
        ".model lna_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"lna_ctrl.vvp\"\]" \
        "aoutputs \[en_logic mute_logic byp_logic byp_n_logic\] \[en_cell mute_cell byp_cell byp_n_cell\] output_bridge" \
        [format ".model output_bridge dac_bridge out_low=0 out_high=%.4g t_rise=%.3e t_fall=%.3e" $vdd $edge $edge] \
        "" "* output buffers, each through 1 kohm of route to its pin"
    foreach pin {en mute byp byp_n} {
        lappend lines "X${pin}_buffer ${pin}_cell 0 0 vdd vdd ${pin}_out sky130_fd_sc_hd__buf_2" "R$pin ${pin}_out $pin 1k"
    }
    lappend lines "" "* breakpoints only: a fine step after each control edge" \
        [source_line Vmarker "marker 0" [marker_pwl]] "Rmarker marker 0 1k" "" \
        ".control" "save v(emf) v(in) v(out) i(vamplifier) v(en) v(mute) v(byp) v(byp_n)" \
        "tran 20n [format %.6e $t_end] 0 20n" \
        "let idd = i(vamplifier)" "let w = 2 * 3.14159265 * [format %.6e $tone]"

    # gain in each window
    foreach window $windows {
        lassign $window name start
        set stop [expr {$start + $window_length}]
        set span [format "from=%.6e to=%.6e" $start $stop]
        lappend lines \
            "let out_sin = v(out) * sin(w * time)" "let out_cos = v(out) * cos(w * time)" \
            "let emf_sin = v(emf) * sin(w * time)" "let emf_cos = v(emf) * cos(w * time)" \
            "meas tran os integ out_sin $span" "meas tran oc integ out_cos $span" \
            "meas tran es integ emf_sin $span" "meas tran ec integ emf_cos $span" \
            "let gain_$name = 20 * log10(2 * sqrt(os * os + oc * oc) / sqrt(es * es + ec * ec))" \
            "echo \"figure gain_${name}_db = \$&gain_$name\""
    }

    # supply current in bypass, and the times at which each mode is reached
    set t_bypass_idle [expr {$t_high - 1.5e-6}]
    set t_bypass_idle_end [expr {$t_high - 0.5e-6}]
    lappend lines \
        [format "meas tran idd_bypass avg idd from=%.6e to=%.6e" $t_bypass_idle $t_bypass_idle_end] \
        "let idd_bypass_ma = idd_bypass * 1000" \
        "echo \"figure idd_bypass_ma = \$&idd_bypass_ma\"" \
        [format "meas tran t_off when idd=1e-4 fall=last from=%.6e to=%.6e" $t_bypass $t_bypass_idle_end] \
        [format "let bypass_us = (t_off - %.6e) * 1e6" $t_bypass] \
        "echo \"figure bypass_us = \$&bypass_us\""
    foreach {name request until} [list reset $t_reset [expr {$t_bypass - 0.2e-6}] change $t_high $t_end] {
        lappend lines \
            [format "meas tran idd_%s avg idd from=%.6e to=%.6e" $name [expr {$until - 1.3e-6}] $until] \
            "let deviation = abs(idd - idd_$name) / idd_$name" \
            [format "meas tran t_%s when deviation=0.02 fall=last from=%.6e to=%.6e" $name $request $until] \
            [format "let high_gain_%s_us = (t_%s - %.6e) * 1e6" $name $name $request] \
            "echo \"figure high_gain_${name}_us = \$&high_gain_${name}_us\""
    }

    # peak to peak at rfin outside the tone windows
    set index 0
    foreach span [quiet_spans] {
        lassign $span from to
        lappend lines [format "meas tran in_max_%d max v(in) from=%.6e to=%.6e" $index $from $to] \
            [format "meas tran in_min_%d min v(in) from=%.6e to=%.6e" $index $from $to] \
            [format "let pp_%d = (in_max_%d - in_min_%d) * 1000" $index $index $index] \
            "echo \"figure rfin_pp_${index}_mv = \$&pp_$index\""
        incr index
    }
    # control edges at the pins, against the schedule that placed the fine steps
    set half [expr {$vdd / 2.0}]
    set count [dict create]
    set index 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time pin level
        set direction [expr {$level ? "rise" : "fall"}]
        dict incr count $pin.$direction
        lappend lines [format "meas tran edge_%d when v(%s)=%.4g %s=%d from=%.6e" \
            $index $pin $half $direction [dict get $count $pin.$direction] $t_reset] \
            "echo \"figure edge_${index}_s = \$&edge_$index\""
        incr index
    }

    # bypass closed around an unmuted amplifier, and neither path on
    lappend lines \
        [format "let unmuted_bypass = (v(byp) gt %.4g) and (v(mute) lt %.4g)" $half $half] \
        [format "let open_path = (v(byp) lt %.4g) and (v(en) lt %.4g)" $half $half] \
        [format "meas tran unmuted_bypass_s integ unmuted_bypass from=%.6e to=%.6e" $t_reset $t_end] \
        [format "meas tran open_path_s integ open_path from=%.6e to=%.6e" $t_reset $t_end] \
        "echo \"figure unmuted_bypass_s = \$&unmuted_bypass_s\"" \
        "echo \"figure open_path_s = \$&open_path_s\"" \
        "wrdata mode_controls.txt v(en) v(mute) v(byp) idd v(in)" \
        "let points = length(time)" "echo \"figure points = \$&points\"" ".endc" ".end"
    join $lines \n
}

if {[catch {ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}} message]} { fail $message }
set folder $env(SIGNOFF_DIR)
if {[catch {exec iverilog -g2012 -o [file join $folder lna_ctrl.vvp] [file join $root rtl lna_ctrl.sv]} message]} {
    fail "iverilog: $message"
}
set channel [open [file join $folder mode.sp] w]
puts $channel [deck]
close $channel
if {[catch {ngspice::run $folder mode.sp} seconds]} { fail $seconds }

# figures echoed by the deck
set channel [open [file join $folder mode.log]]
set text [read $channel]
close $channel
set figures [dict create]
foreach {- name value} [regexp -all -line -inline {^figure (\w+) = (\S+)$} $text] {
    if {![string is double -strict $value]} { fail "$name is '$value' in mode.log" }
    dict set figures $name $value
}
set gains [lmap window $windows {lindex $window 0}]
foreach name [concat [lmap name $gains {string cat gain_ $name _db}] \
        {idd_bypass_ma bypass_us high_gain_reset_us high_gain_change_us points}] {
    if {![dict exists $figures $name]} { fail "no $name in mode.log" }
}
set spans [llength [quiet_spans]]
set pp {}
for {set index 0} {$index < $spans} {incr index} {
    if {![dict exists $figures rfin_pp_${index}_mv]} { fail "no rfin_pp_${index}_mv in mode.log" }
    lappend pp [dict get $figures rfin_pp_${index}_mv]
}

# pins against the schedule
set edge_errors {}
set index 0
foreach event [lsort -real -index 0 $events] {
    if {![dict exists $figures edge_${index}_s]} { fail "no edge_${index}_s in mode.log" }
    lappend edge_errors [expr {abs([dict get $figures edge_${index}_s] - [lindex $event 0])}]
    incr index
}
set edge_error [tcl::mathfunc::max {*}$edge_errors]
if {$edge_error > 0.25 * $cycle} {
    fail [format "a control edge lies %.1f ns from its place in the schedule" [expr {$edge_error * 1e9}]]
}
foreach name {unmuted_bypass_s open_path_s} {
    if {![dict exists $figures $name]} { fail "no $name in mode.log" }
}

# each deadline's gain against the same mode settled
set errors [list \
    [expr {abs([dict get $figures gain_high_gain_reset_db] - [dict get $figures gain_high_gain_before_db])}] \
    [expr {abs([dict get $figures gain_bypass_deadline_db] - [dict get $figures gain_bypass_before_db])}] \
    [expr {abs([dict get $figures gain_high_gain_deadline_db] - [dict get $figures gain_high_gain_before_db])}]]

foreach name $gains { puts [format "gain_%s_db = %.3f" $name [dict get $figures gain_${name}_db]] }
puts [format "deadline_error_db = %.4f" [tcl::mathfunc::max {*}$errors]]
puts [format "idd_bypass_ma = %.5f" [dict get $figures idd_bypass_ma]]
puts [format "bypass_us = %.4f" [dict get $figures bypass_us]]
puts [format "high_gain_reset_us = %.3f" [dict get $figures high_gain_reset_us]]
puts [format "high_gain_change_us = %.3f" [dict get $figures high_gain_change_us]]
puts [format "high_gain_us = %.3f" [expr {max([dict get $figures high_gain_reset_us], [dict get $figures high_gain_change_us])}]]
puts [format "rfin_pp_mv = %.3f" [tcl::mathfunc::max {*}$pp]]
puts [format "control_edge_error_ns = %.3f" [expr {$edge_error * 1e9}]]
puts [format "unmuted_bypass_ns = %.3f" [expr {[dict get $figures unmuted_bypass_s] * 1e9}]]
puts [format "open_path_ns = %.3f" [expr {[dict get $figures open_path_s] * 1e9}]]
puts stderr [format "ngspice took %.1f s for %d points" $seconds [expr {int([dict get $figures points])}]]
