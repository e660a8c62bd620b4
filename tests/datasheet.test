package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root doc datasheet.tcl]

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"

# Runs the generator on a folder of runs; the datasheet goes to a folder of its own
proc generate {runs} {
    set out [file join $runs out]
    set code [catch {exec tclsh [file join $::root doc datasheet.tcl] --runs $runs --out $out \
        --work [file join $runs work] 2>@1} output]
    list $code [file exists [file join $out datasheet.md]] $output
}

# Tables, values and reports that every configuration accepts, with every row not measured
proc unmeasured_runs {name} {
    set runs [makeDirectory $name]
    foreach {config path} $datasheet::configs {
        set spec [file join $runs $config spec]
        file mkdir $spec
        set rows {}
        foreach row [dict get [datasheet::read_config $path] specs] {
            lappend rows "| [datasheet::escape [dict get $row about]] | at least 0 |  |  |  |  |  | not measured |"
        }
        datasheet::write_text [file join $spec table.md] "$::header\n[join $rows \n]\n"
        datasheet::write_text [file join $spec values.csv] "row,where,value,unit,netlist\n"
        datasheet::write_text [file join $runs $config report.json] {{"verdict": "OPEN", "inputs": {}, "checks": {}}}
    }
    return $runs
}

set cases [file join $here cases]

# A placeholder meaning for each of lna_ctrl's ports
proc control_meanings {} {
    dict create clk a rst_n b gain_step c settle d en e mute f byp g byp_n h ready i
}

# The mode, logic and flow benches' run folders at tt, from the small cases
proc logic_runs {name} {
    set runs [makeDirectory $name]
    set spec [file join $runs lna spec]
    foreach bench {mode ctrl flow} { file mkdir [file join $spec $bench tt] }
    file copy [file join $::cases mode_deck.sp] [file join $spec mode tt mode.sp]
    file copy [file join $::cases mode_controls.txt] [file join $spec mode tt mode_controls.txt]
    file copy [file join $::cases ctrl_command.log] [file join $spec ctrl tt command.log]
    file copy [file join $::cases flow_command.log] [file join $spec flow tt command.log]
    return $runs
}

# Failures

test datasheet-no-runs {an empty folder of runs fails and writes nothing} -body {
    generate [makeDirectory no_runs]
} -match glob -result {1 0 {*lna/spec/table.md is missing*}}

test datasheet-no-corner-folder {tables without the benches' run folders fail and write nothing} -body {
    generate [unmeasured_runs no_corner_folders]
} -match glob -result {1 0 {*stability/tt/lna.s2p*}}

test datasheet-garbled-table {a row cut short fails and names its line} -body {
    set runs [unmeasured_runs garbled_table]
    set path [file join $runs lna spec table.md]
    datasheet::write_text $path "$header\n| S21, least from 0.7 to 4.2 GHz, transistors | at least 12 | 10.86 | dB | ff_hot |\n"
    generate $runs
} -match glob -result {1 0 {*table.md:3: 5 cells, not 8*}}

test datasheet-garbled-number {a worst figure that is not a number fails} -body {
    set path [makeFile "$header\n| S21 | at least 12 | 1O.86 | dB | ff_hot | 10.86 | 17.5 | missed |" garbled_number.md]
    datasheet::read_table $path
} -returnCodes error -match glob -result {*garbled_number.md:3: worst '1O.86' is not a number}

test datasheet-unknown-row {a row that the configuration does not hold fails} -body {
    set runs [unmeasured_runs unknown_row]
    set path [file join $runs lna_schematic spec table.md]
    datasheet::write_text $path "$header\n| a row of an older configuration | at most 1 |  |  |  |  |  | not measured |\n"
    generate $runs
} -match glob -result {1 0 {*'a row of an older configuration' is not in the configuration*}}

test datasheet-no-bypass-sweep {a bypass run folder without its Touchstone file fails and names it} -body {
    set folder [file join [makeDirectory no_bypass_sweep] lna spec bypass tt]
    file mkdir $folder
    datasheet::sweep_sparams $folder bypass.s2p
} -returnCodes error -match glob -result {*bypass/tt/bypass.s2p is missing}

test datasheet-mode-level {a control pin driven between the logic levels fails} -body {
    set deck [makeFile "* half-driven en\nVen en_drive 0 dc 0.9\nVmute mute_drive 0 dc 0\n" half_en.sp]
    datasheet::mode_table [list {high gain} $deck "amplifier running"]
} -returnCodes error -match glob -result {*half_en.sp drives en at 0.9, which is neither 0 nor {vdd}}

test datasheet-mode-fixed-level {a control pin held at a fixed 1.8 V, not at vdd, fails} -body {
    set deck [makeFile "* en at a fixed level\nVen en_drive 0 dc 1.8\n" fixed_en.sp]
    datasheet::mode_table [list {high gain} $deck "amplifier running"]
} -returnCodes error -match glob -result {*fixed_en.sp drives en at 1.8, which is neither 0 nor {vdd}}

test datasheet-renamed-port {a port of lna_ctrl that the datasheet does not describe fails} -body {
    set rtl [makeFile [string map {ready done} [datasheet::read_text [file join $root rtl lna_ctrl.sv]]] renamed.sv]
    datasheet::rtl_pin_table $rtl lna_ctrl [control_meanings]
} -returnCodes error -match glob -result {*renamed.sv: port done of lna_ctrl has no meaning in the datasheet}

test datasheet-stale-meaning {a meaning for a port that lna_ctrl no longer has fails} -body {
    datasheet::rtl_pin_table rtl/lna_ctrl.sv lna_ctrl [dict merge [control_meanings] {bypass_done "gone"}]
} -returnCodes error -match glob -result {*lna_ctrl has no port bypass_done, which the datasheet describes}

test datasheet-unread-port {a port line in another style fails and names its line} -body {
    set rtl [makeFile "module lna_ctrl (\n    input logic clk, rst_n,\n    output logic en\n);\nendmodule\n" two_ports.sv]
    datasheet::rtl_header $rtl lna_ctrl
} -returnCodes error -match glob -result {*two_ports.sv:2: '    input logic clk, rst_n,' is not read as a port of lna_ctrl}

test datasheet-controls-columns {a mode_controls.txt line with a column missing fails} -body {
    set lines [split [datasheet::read_text [file join $cases mode_controls.txt]] \n]
    lset lines 3 [lrange [lindex $lines 3] 0 end-1]
    datasheet::read_controls [makeFile [join $lines \n] short_line.txt]
} -returnCodes error -match glob -result {*short_line.txt:4: '*' is not ten columns of wrdata output}

test datasheet-controls-time {a mode_controls.txt line whose time columns differ fails} -body {
    set lines [split [datasheet::read_text [file join $cases mode_controls.txt]] \n]
    lset lines 2 [lreplace [lindex $lines 2] 4 4 2.5e-06]
    datasheet::read_controls [makeFile [join $lines \n] skewed.txt]
} -returnCodes error -match glob -result {*skewed.txt:3: the time columns differ}

test datasheet-mode-deck-request {a mode run whose gain_step never falls fails} -body {
    set text [string map {"1.8\n+ 2.000020e-05 0 )" "1.8 )"} [datasheet::read_text [file join $cases mode_deck.sp]]]
    datasheet::read_mode_deck [makeFile $text one_request.sp]
} -returnCodes error -match glob -result {*one_request.sp: gain_step does not rise once and then fall once}

test datasheet-mode-deck-settle {a settle bit left untied fails} -body {
    set text [string map {"asettle4 settle4 tie_high\n" ""} [datasheet::read_text [file join $cases mode_deck.sp]]]
    datasheet::read_mode_deck [makeFile $text untied.sp]
} -returnCodes error -match glob -result {*untied.sp: settle bit 4 is not tied}

test datasheet-controls-short-run {a mode run that ends before the bypass opens fails} -body {
    set folder [makeDirectory short_mode_run]
    file copy -force [file join $cases mode_deck.sp] [file join $folder mode.sp]
    set lines [lrange [split [string trim [datasheet::read_text [file join $cases mode_controls.txt]]] \n] 0 end-4]
    datasheet::write_text [file join $folder mode_controls.txt] "[join $lines \n]\n"
    datasheet::draw_controls [makeDirectory short_mode_work] $folder "a short run"
} -returnCodes error -match glob -result {*mode_controls.txt ends before the bypass opens on the way to high gain}

test datasheet-logic-figure-missing {a flow log without one of the logic's figures fails and names it} -body {
    set runs [logic_runs logic_figure_missing]
    set path [file join $runs lna spec flow tt command.log]
    datasheet::write_text $path [string map {"ctrl_cells = 167\n" ""} [datasheet::read_text $path]]
    datasheet::logic_table $runs
} -returnCodes error -match glob -result {*flow/tt/command.log prints no ctrl_cells}

test datasheet-logic-log-missing {a run without the logic bench's folder fails} -body {
    set runs [logic_runs logic_log_missing]
    file delete -force [file join $runs lna spec ctrl]
    datasheet::logic_table $runs
} -returnCodes error -match glob -result {*ctrl/tt/command.log is missing}

# Helpers

test datasheet-table-bars {an escaped bar stays in the row's text} -body {
    set path [makeFile "$header\n| \\|delta\\|, greatest | at most 1 | 0.99689 |  | ff_cold | 0.99249 | 0.99689 | met |" bars.md]
    dict get [lindex [datasheet::read_table $path] 0] about
} -result {|delta|, greatest}

test datasheet-source {each row's source from its bench, netlist and layout} -body {
    list [datasheet::row_source sp.s21_min_db configured 1] \
        [datasheet::row_source model.iip3_dbm {} 1] \
        [datasheet::row_source model.s21_error_db configured 1] \
        [datasheet::row_source op.headroom_v schematic 0] \
        [datasheet::row_source cascade.nf_error_db {} 1] \
        [datasheet::row_source ctrl.ctrl_failures configured 1] \
        [datasheet::row_source flow.ctrl_setup_slack_ns configured 1]
} -result {extracted model model schematic extracted RTL {routed logic}}

test datasheet-status {a row out of reach says so while it is unmet} -body {
    list [datasheet::status_text missed 1] [datasheet::status_text met 1] [datasheet::status_text missed 0] \
        [datasheet::status_text {missed (stretch)} 0] [datasheet::status_text {missed on the schematic} 1]
} -result {{unmet, out of reach} met unmet {unmet (stretch)} {unmet, out of reach}}

test datasheet-best {the best figure of a lower limit, an upper limit and a window} -body {
    set row {least 10.86 greatest 17.548}
    list [datasheet::best_figure {min 12} $row] [datasheet::best_figure {max 20} $row] \
        [datasheet::best_figure {min 19.6 max 20.4} {least 19.745 greatest 20.199}] \
        [datasheet::best_figure {min 12} {least "" greatest ""}]
} -result {17.548 10.86 20.199 {}}

test datasheet-bypass-sweep {S21 and S11 in dB against GHz from a bypass Touchstone file} -body {
    set folder [makeDirectory bypass_sweep]
    makeFile [join {
        "!2-port S-parameter file"
        "# Hz S RI R 50"
        "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"
        " 7.000000e+08 1.000000e-01 0.000000e+00 5.000000e-01 0.000000e+00 5.000000e-01 0.000000e+00 1.000000e-01 0.000000e+00"
        " 4.200000e+09 0.000000e+00 2.000000e-01 -6.000000e-01 0.000000e+00 -6.000000e-01 0.000000e+00 0.000000e+00 2.000000e-01"
    } \n] bypass.s2p $folder
    lmap point [datasheet::sweep_sparams $folder bypass.s2p] {
        lmap value [lrange $point 0 2] { format %.3f $value }
    }
} -result {{0.700 -6.021 -20.000} {4.200 -4.437 -13.979}}

test datasheet-modes {each mode's pin levels as its testbench drives them} -body {
    split [datasheet::mode_table {
        {high gain} benches/high_gain.inc "amplifier running"
        bypass benches/bypass.inc "amplifier powered down"
    }] \n
} -result {{| Mode | en | mute | byp | byp_n | Operation |} |---|---|---|---|---|---| {| high gain | vdd | 0 | 0 | vdd | amplifier running |} {| bypass | 0 | vdd | vdd | 0 | amplifier powered down |}}

test datasheet-control-pins {lna_ctrl's pins in the order of its RTL, with their widths} -body {
    lrange [split [datasheet::rtl_pin_table rtl/lna_ctrl.sv lna_ctrl [control_meanings]] \n] 2 end
} -result {{| clk | input | a |} {| rst_n | input | b |} {| gain_step | input | c |} {| settle[9:0] | input | d |} {| en | output | e |} {| mute | output | f |} {| byp | output | g |} {| byp_n | output | h |} {| ready | output | i |}}

test datasheet-unmute-cycles {UNMUTE_CYCLES from the RTL} -body {
    datasheet::rtl_parameter [file join $root rtl lna_ctrl.sv] lna_ctrl UNMUTE_CYCLES
} -result 8

test datasheet-controls {time, en, mute, byp and supply current from mode_controls.txt} -body {
    set points [datasheet::read_controls [file join $cases mode_controls.txt]]
    list [llength $points] [lindex $points 10]
} -result {22 {1.6065000000e-05 1.8000000000e+00 1.8000000000e+00 1.8000000000e+00 1.0300000000e-02}}

test datasheet-mode-deck {supply level, clock, settle and edges from a mode run's deck} -body {
    set deck [datasheet::read_mode_deck [file join $cases mode_deck.sp]]
    lmap key {vdd clock_hz settle rst_n gain_step} { dict get $deck $key }
} -result {1.8 5.200000e+07 208 {{2.000000e-06 rise}} {{1.600000e-05 rise} {2.000000e-05 fall}}}

test datasheet-timing-diagram {the timing diagram of a mode run, under 100 kB} -body {
    set folder [makeDirectory timing_run]
    file copy -force [file join $cases mode_deck.sp] [file join $folder mode.sp]
    file copy -force [file join $cases mode_controls.txt] $folder
    set work [makeDirectory timing_work]
    datasheet::draw_controls $work $folder "tests/cases, mode bench at tt"
    set png [file join $work datasheet_controls.png]
    set windows [lmap name {bypass high_gain} {
        set lines [split [string trim [datasheet::read_text [file join $work controls_$name.dat]]] \n]
        list [lindex $lines 0 0] [lindex $lines end 0]
    }]
    list [expr {[file size $png] > 0 && [file size $png] < 100000}] $windows
} -result {1 {{-100 1000} {-0.6 14}}}

test datasheet-logic-table {the logic's figures with their source and run} -body {
    lrange [split [datasheet::logic_table [logic_runs logic_table]] \n] 2 4
} -result {{| ctrl_failures | 0 |  | failed checks against the testbench's reference and forbidden states | RTL | lna, ctrl |} {| ctrl_cases | 18 |  | cases run, at both clocks together | RTL | lna, ctrl |} {| ctrl_setup_slack_ns | 11.959 | ns | worst setup slack at 52 MHz, slow Liberty corner with max RC | routed logic | lna, flow |}}

test datasheet-control-section {the control section's figures from the RTL and the mode run} -body {
    set text [datasheet::control_section [logic_runs control_section]]
    lmap phrase {
        "UNMUTE_CYCLES + 1 = 9 cycles"
        "settle = 208 gives 4 us at 52 MHz"
        "settle = 77 at 19.2 MHz"
        "rst_n is released at 2 us, gain_step rises at 16 us and falls at 20 us, and the run ends at 34 us"
        "| settle\[9:0\] | input |"
        "| ctrl_cells | 167 |"
        "lna_ctrl.png"
        "datasheet_controls.png"
    } { expr {[string first $phrase $text] >= 0} }
} -result {1 1 1 1 1 1 1 1}

test datasheet-model-bypass {the model's bypass row is described when the configuration has it} -body {
    set runs [makeDirectory model_rows]
    set rows [list [dict create about {model S21} limit {at most 0.5} unit dB worst 0.15 status met source model \
        figure model.s21_error_db]]
    set without [datasheet::model_section $runs $rows]
    lappend rows [dict create about {model S21 in bypass} limit {at most 0.5} unit dB worst 0.2 status met \
        source model figure model.bypass_model_error_db]
    set with [datasheet::model_section $runs $rows]
    list [string match "*bypass state*" $without] [string match "*bypass state*" $with] \
        [string match "*| model S21 in bypass | at most 0.5 dB | 0.2 dB | met |*" $with]
} -result {0 1 1}

cleanupTests
