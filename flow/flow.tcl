# lna_ctrl through the stock flow on sky130hd, then the routed block's figures as "name = number"

set self [file normalize [info script]]
set here [file dirname $self]
set root [file dirname $here]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Routed block: this file runs again inside openroad, which prints the figures for the tclsh run to check
if {[info commands ::ord::get_db] ne ""} {
    set results $env(CTRL_RESULTS)
    set out $env(CTRL_OUT)

    read_db [file join $results 6_final.odb]
    define_corners slow fast
    foreach library $env(CTRL_SLOW_LIBS) { read_liberty -corner slow $library }
    foreach library $env(CTRL_FAST_LIBS) { read_liberty -corner fast $library }
    read_sdc [file join $results 6_final.sdc]
    set_propagated_clock [all_clocks]

    # Parasitics from the kit's rules, max RC at the slow corner and min RC at the fast one
    foreach {corner rules} {slow max fast min} {
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file \
            [file join $env(PDK_ROOT) sky130A libs.tech openlane rules.openrcx.sky130A.$rules.calibre]
        write_spef [file join $out lna_ctrl_$corner.spef]
        read_spef -corner $corner [file join $out lna_ctrl_$corner.spef]
    }

    # Slack with a 5 % derate
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set setup [worst_slack -max -corner slow]
    set hold [worst_slack -min -corner fast]
    foreach slack [list $setup $hold] {
        if {abs($slack) > 1e6} { fail "no constrained path: worst slack $slack" }
    }
    report_checks -path_delay max -corner slow -format full_clock_expanded > [file join $out setup.rpt]
    report_checks -path_delay min -corner fast -format full_clock_expanded > [file join $out hold.rpt]

    # Unrouted nets: two or more pins and no wire. An open stops the detailed router itself (DRT-0206),
    # so the flow would have failed already.
    set block [ord::get_db_block]
    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial]} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
    }
    set antennas [check_antennas -report_file [file join $out antennas.rpt]]

    # Cells with a signal output, so fill, decap, tap and diode cells are left out
    set cells 0
    foreach instance [$block getInsts] {
        foreach terminal [[$instance getMaster] getMTerms] {
            if {[$terminal getSigType] eq "SIGNAL" && [$terminal getIoType] eq "OUTPUT"} {
                incr cells
                break
            }
        }
    }
    set micron [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    set area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]

    puts "ctrl_setup_slack_ns = [format %.3f $setup]"
    puts "ctrl_hold_slack_ns = [format %.3f $hold]"
    puts "ctrl_routing_violations = $unrouted"
    puts "ctrl_antenna_violations = $antennas"
    puts "ctrl_area_um2 = [format %.1f $area]"
    puts "ctrl_cells = $cells"
    exit 0
}

# Output folder: the argument, else signoff's run folder, else build/flow
if {$argc > 0} {
    set out [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out [file join $root build flow]
}
file mkdir $out
set out [file normalize $out]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
}

# Yosys's abc hangs under a long TMPDIR
set env(TMPDIR) /tmp

set make [list make -C $out -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here lna_ctrl config.mk] WORK_HOME=$out NUM_CORES=2]

# A fresh run: make would otherwise keep an earlier run's steps
foreach kind {logs objects reports results} {
    file delete -force [file join $out $kind sky130hd lna_ctrl]
}
if {[catch {exec {*}$make >& [file join $out flow.log]}]} {
    fail "the flow failed, see [file join $out flow.log]"
}

set results [file join $out results sky130hd lna_ctrl base]
set reports [file join $out reports sky130hd lna_ctrl base]
foreach file [list [file join $results 6_final.odb] [file join $results 6_final.sdc] \
                  [file join $results 6_final.gds] [file join $reports 5_route_drc.rpt]] {
    if {![file readable $file]} { fail "$file is missing" }
}

# Detailed router's final report, one "violation type" line each, which must agree with the last count
# in its log
set channel [open [file join $reports 5_route_drc.rpt]]
set drc [regexp -all -line {^violation type:} [read $channel]]
close $channel
set route_log [file join $out logs sky130hd lna_ctrl base 5_2_route.log]
if {![file readable $route_log]} { fail "$route_log is missing" }
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {$counts eq "" || [lindex $counts end] != $drc} {
    fail "5_route_drc.rpt gives $drc violations, the router's log [lindex $counts end]"
}

if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow's Liberty files could not be read: $printed"
}
foreach corner {SLOW FAST} {
    if {![regexp -line "^${corner}_LIB_FILES: (.+)\$" $printed -> libraries]} {
        fail "no ${corner}_LIB_FILES in the flow's settings"
    }
    set env(CTRL_${corner}_LIBS) $libraries
}

set env(CTRL_RESULTS) $results
set env(CTRL_OUT) $out
set log [file join $out figures.log]
if {[catch {exec openroad -exit -no_init -no_splash -threads 2 $self >& $log}]} {
    fail "reading the routed block failed, see $log"
}
set channel [open $log]
set text [read $channel]
close $channel

set figures [dict create ctrl_drc_violations $drc]
foreach name {ctrl_setup_slack_ns ctrl_hold_slack_ns ctrl_routing_violations ctrl_antenna_violations
              ctrl_area_um2 ctrl_cells} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "$name not read, see $log"
    }
    dict set figures $name $value
}
dict set figures ctrl_violations [expr {[dict get $figures ctrl_drc_violations] \
    + [dict get $figures ctrl_antenna_violations] + [dict get $figures ctrl_routing_violations]}]

foreach name {ctrl_setup_slack_ns ctrl_hold_slack_ns ctrl_violations ctrl_drc_violations
              ctrl_antenna_violations ctrl_routing_violations ctrl_area_um2 ctrl_cells} {
    puts "$name = [dict get $figures $name]"
}
