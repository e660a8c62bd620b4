# Writes doc/datasheet.md and its plots from the last sign-off runs under build/signoff.
# usage: tclsh doc/datasheet.tcl [--runs build/signoff] [--out doc] [--work build/datasheet]

package require json
package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator doc/datasheet.tcl

    # Benches whose figures come from something other than the amplifier's netlists. The locked limits
    # give the model's rows the figures model.s21_error_db and model.iip3_dbm, so the model bench
    # simulates the Verilog-A model. The logic's benches simulate lna_ctrl's RTL and read its routed block.
    variable bench_sources {
        model model
        ctrl RTL
        flow {routed logic}
    }

    # The logic's benches see no corner, and signoff runs them at tt alone
    variable logic_corner tt

    # lna_ctrl's RTL and its reference clock range in MHz
    variable control_rtl rtl/lna_ctrl.sv
    variable clock_range {19.2 52}

    # The logic's figures, each {bench name unit meaning}, in the order of their table
    variable logic_figures {
        ctrl ctrl_failures {} {failed checks against the testbench's reference and forbidden states}
        ctrl ctrl_cases {} {cases run, at both clocks together}
        flow ctrl_setup_slack_ns ns {worst setup slack at 52 MHz, slow Liberty corner with max RC}
        flow ctrl_hold_slack_ns ns {worst hold slack, fast Liberty corner with min RC}
        flow ctrl_violations {} {DRC, antenna and routing violations together}
        flow ctrl_drc_violations {} {detailed router's DRC violations}
        flow ctrl_antenna_violations {} {antenna violations}
        flow ctrl_routing_violations {} {nets of two or more pins with no wire}
        flow ctrl_area_um2 um^2 {die area}
        flow ctrl_cells {} {cells with a signal output, so fill, decap, tap and diode cells are left out}
    }

    variable configs {
        lna signoff/lna.toml
        lna_schematic signoff/lna_schematic.toml
    }
}

foreach file {touchstone stability noise table compression} {
    source [file join $datasheet::root measure $file.tcl]
}

# Input files

proc datasheet::read_text {path} {
    if {![file isfile $path]} { error "$path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TOML as the sign-off configurations use it: tables, arrays of tables and one-line key = value
# pairs. Strings come back unquoted, every other value as written.
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} { error "$where: bad string $text" }
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {$text eq ""} { error "$where: no value" }
    return $text
}

proc datasheet::strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\\" && $quoted} { incr i; continue }
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { return [string range $line 0 [expr {$i - 1}]] }
    }
    return $line
}

# Returns a list of {table_name fields} in file order; top-level keys go under the name ""
proc datasheet::read_toml {path} {
    set tables [list [list "" {}]]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim [strip_comment $line]]
        if {$text eq ""} continue
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $text -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $text -> name]} {
            lappend tables [list $name {}]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $text -> key value]} {
            error "$path:$number: '$line' is not read here"
        }
        set last [lindex $tables end]
        set fields [lindex $last 1]
        dict set fields $key [toml_value $value $path:$number]
        lset tables end [list [lindex $last 0] $fields]
    }
    return $tables
}

# A configuration with its included files: name, corners, benches, specs and layout (1 when a cell
# has a layout, so that its rows are judged on the extraction)
proc datasheet::read_config {path} {
    variable root
    set tables [read_toml [file join $root $path]]
    set top [lindex $tables 0 1]
    if {[dict exists $top include]} {
        set included [read_toml [file join $root [dict get $top include]]]
        set tables [concat [lrange $included 1 end] [lrange $tables 1 end]]
    } else {
        set tables [lrange $tables 1 end]
    }
    set config [dict create name [file rootname [file tail $path]] corners {} benches {} specs {} layout 0]
    if {[dict exists $top name]} { dict set config name [dict get $top name] }
    foreach table $tables {
        lassign $table kind fields
        switch -- $kind {
            corner { dict lappend config corners $fields }
            bench { dict set config benches [dict get $fields name] $fields }
            spec { dict lappend config specs $fields }
            cell { if {[dict exists $fields layout]} { dict set config layout 1 } }
        }
    }
    return $config
}

# table.md: one dict for each row, keys about limit worst unit where least greatest status
proc datasheet::read_table {path} {
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne $header || ![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        error "$path: the table's header is not the sign-off tool's"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\|(.*)\|$} $line -> inner]} { error "$path:$number: '$line' is not a table row" }
        set cells {}
        foreach cell [split [string map {\\| \x01} $inner] |] {
            lappend cells [string trim [string map {\x01 |} $cell]]
        }
        if {[llength $cells] != 8} { error "$path:$number: [llength $cells] cells, not 8" }
        set row [dict create]
        foreach key {about limit worst unit where least greatest status} cell $cells { dict set row $key $cell }
        set status [dict get $row status]
        if {![regexp {^(met|missed|not measured)( on the schematic)?( \(stretch\))?$} $status -> verdict]} {
            error "$path:$number: unknown status '$status'"
        }
        foreach key {worst least greatest} {
            set value [dict get $row $key]
            if {$verdict eq "not measured"} {
                if {$value ne ""} { error "$path:$number: a row not measured has a $key figure" }
            } elseif {![string is double -strict $value]} {
                error "$path:$number: $key '$value' is not a number"
            }
        }
        if {$verdict ne "not measured" && [dict get $row where] eq ""} { error "$path:$number: no corner" }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$path: no rows" }
    return $rows
}

# values.csv: a dict from row name to its list of {where value unit netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: the header is not the sign-off tool's" }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields]} { error "$path:$number: $fields" }
        if {[llength $fields] != 5} { error "$path:$number: '$line' has [llength $fields] fields, not 5" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { error "$path:$number: '$value' is not a number" }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc datasheet::read_report {path} {
    if {[catch {json::json2dict [read_text $path]} report]} { error "$path: $report" }
    foreach key {verdict inputs checks} {
        if {![dict exists $report $key]} { error "$path has no $key" }
    }
    return $report
}

# Figures printed as "name = number" in a run's log
proc datasheet::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} { error "$path prints no $name" }
    dict get $figures $name
}

# A corner's value of a row in values.csv
proc datasheet::value_at {values row corner path} {
    if {[dict exists $values $row]} {
        foreach entry [dict get $values $row] {
            if {[lindex $entry 0] eq $corner} { return [lindex $entry 1] }
        }
    }
    error "$path has no $row at $corner"
}

proc datasheet::agree {what ours theirs tolerance} {
    if {abs($ours - $theirs) > $tolerance} {
        error "$what is $ours from the sweep but $theirs in the run's figures"
    }
}

# Rows

# Where a row's figure comes from: model, RTL or routed logic for the benches named above, else
# schematic or extracted. netlists are the values.csv netlist entries of the row, empty while it is not
# measured.
proc datasheet::row_source {figure netlists layout} {
    variable bench_sources
    set bench [lindex [split $figure .] 0]
    if {[dict exists $bench_sources $bench]} { return [dict get $bench_sources $bench] }
    if {"schematic" in $netlists || !$layout} { return schematic }
    return extracted
}

# The best figure over the corners: the greatest for a lower limit, the least for an upper one, and for
# a window the end that lies nearer its middle
proc datasheet::best_figure {spec row} {
    set least [dict get $row least]
    set greatest [dict get $row greatest]
    if {$least eq ""} { return "" }
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set middle [expr {([dict get $spec min] + [dict get $spec max]) / 2.0}]
        return [expr {abs($least - $middle) <= abs($greatest - $middle) ? $least : $greatest}]
    }
    if {$has_min} { return $greatest }
    return $least
}

# out_of_reach is 1 for a row that its configuration records as out of reach
proc datasheet::status_text {status {out_of_reach 0}} {
    set text [string map {"missed" "unmet" " on the schematic" ""} $status]
    if {$out_of_reach && [string match missed* $status]} { append text ", out of reach" }
    return $text
}

proc datasheet::escape {text} { string map {| \\|} $text }

# Each table row joined to its [[spec]] by its about text
proc datasheet::joined_rows {config table values} {
    set by_about [dict create]
    foreach spec [dict get $config specs] {
        if {![dict exists $spec about]} { error "[dict get $config name]: row [dict get $spec name] has no about text" }
        dict set by_about [dict get $spec about] $spec
    }
    set rows {}
    set seen {}
    foreach row $table {
        set about [dict get $row about]
        if {![dict exists $by_about $about]} {
            error "[dict get $config name]: the run's row '$about' is not in the configuration; run signoff again"
        }
        set spec [dict get $by_about $about]
        lappend seen $about
        set name [dict get $spec name]
        set netlists {}
        if {[dict exists $values $name]} {
            foreach entry [dict get $values $name] { lappend netlists [lindex $entry 3] }
        }
        dict set row name $name
        dict set row figure [dict get $spec figure]
        dict set row source [row_source [dict get $spec figure] [lsort -unique $netlists] [dict get $config layout]]
        dict set row best [best_figure $spec $row]
        dict set row out_of_reach [dict exists $spec out_of_reach]
        dict set row config [dict get $config name]
        lappend rows $row
    }
    foreach about [dict keys $by_about] {
        if {$about ni $seen} { error "[dict get $config name]: the row '$about' is not in the run's table" }
    }
    return $rows
}

# Run folders

proc datasheet::deck_setting {path pattern} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase $pattern $line -> value]} { return $value }
    }
    error "$path: no line matches $pattern"
}

# S21, S11 and K against frequency from a bench's Touchstone file
proc datasheet::sweep_sparams {folder {name lna.s2p}} {
    set path [file join $folder $name]
    if {![file isfile $path]} { error "$path is missing" }
    set data [touchstone::read_s2p $path]
    set points {}
    foreach freq [dict get $data freq_ghz] parameters [dict get $data s] {
        lassign $parameters s11 s21 s12 s22
        lappend points [list $freq [expr {20.0 * log10([cx::abs $s21])}] [expr {20.0 * log10([cx::abs $s11])}] \
            [stability::rollett_k $s11 $s21 $s12 $s22]]
    }
    return $points
}

# The noise figure curve as the noise bench's post step drew it, with its own options and temperature
proc datasheet::sweep_noise {folder} {
    set command [read_text [file join $folder post.log.cmd]]
    if {![regexp {measure/nfpost\.tcl([^'\n]*)} $command -> words]} {
        error "[file join $folder post.log.cmd] does not run measure/nfpost.tcl"
    }
    set options [noise::post_options [regexp -all -inline {\S+} $words]]
    dict set options folder $folder
    set temp_c [deck_setting [file join $folder run.sp] {^\s*\.temp\s+(\S+)}]
    dict get [noise::post_curves $options [expr {$temp_c + 273.15}]] built
}

proc datasheet::column_max {points index} {
    set worst -Inf
    foreach point $points { set worst [expr {max($worst, [lindex $point $index])}] }
    return $worst
}

proc datasheet::column_min {points index} {
    set least Inf
    foreach point $points { set least [expr {min($least, [lindex $point $index])}] }
    return $least
}

# Everything the plots and the current table need from one corner's run folders
proc datasheet::corner_data {runs corner values} {
    set spec [file join $runs lna spec]
    set values_path [file join $spec values.csv]

    set sparams [sweep_sparams [file join $spec stability $corner]]
    agree "K at $corner" [column_min $sparams 3] [value_at $values k $corner $values_path] 1e-3

    set bypass [sweep_sparams [file join $spec bypass $corner] bypass.s2p]
    agree "S21 in bypass at $corner" [column_min $bypass 1] [value_at $values bypass_s21 $corner $values_path] 1e-3
    agree "S11 in bypass at $corner" [column_max $bypass 2] [value_at $values bypass_s11 $corner $values_path] 1e-3

    set noise [sweep_noise [file join $spec noise $corner]]
    agree "NF at $corner" [column_max $noise 1] [value_at $values nf $corner $values_path] 2e-4

    set steps [table::read_wrdata [file join $spec compression $corner steps.txt]]
    agree "P1dB at $corner" [compression::ip1db $steps] [value_at $values p1db $corner $values_path] 2e-3

    set function_log [file join $spec function $corner run.log]
    set function [read_figures $function_log]
    set op_log [file join $runs lna_schematic spec op $corner run.log]
    set op [read_figures $op_log]

    dict create sparams $sparams bypass $bypass noise $noise steps $steps \
        id1 [figure $op id1_ma $op_log] id3 [figure $op id3_ma $op_log] idd_schematic [figure $op idd_ma $op_log] \
        idd [figure $function idd_ma $function_log] power [figure $function power_mw $function_log]
}

# Which commit the run was made on, as far as can be told: git at generation time, and whether the
# files that the run hashed into report.json are still the same
proc datasheet::run_record {runs name report} {
    variable root
    set report_path [file join $runs $name report.json]
    set stamp [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set changed {}
    dict for {input hash} [dict get $report inputs] {
        set path [file join $root $input]
        if {![file exists $path]} { lappend changed [file normalize $path]; continue }
        if {[lindex [exec sha256sum $path] 0] ne $hash} {
            while {[regsub {[^/.][^/]*/\.\./} $input {} input]} {}
            lappend changed $input
        }
    }
    set inputs [dict size [dict get $report inputs]]
    dict create stamp $stamp verdict [dict get $report verdict] inputs $inputs changed $changed
}

proc datasheet::git_commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    # The generated documents themselves do not count as changes
    set changed [exec git -C $root status --porcelain --untracked-files=no -- . \
        :!README.md :!doc/datasheet.md :!doc/datasheet_*.png]
    if {$changed ne ""} { append commit " with uncommitted changes" }
    return $commit
}

# Pins: port names come from the .subckt lines, their meaning from here

proc datasheet::subckt_ports {path cell} {
    variable root
    set ports [deck_setting [file join $root $path] "^\\s*\\.subckt\\s+$cell\\s+(.*)$"]
    set names {}
    foreach word [regexp -all -inline {\S+} $ports] {
        if {[string first = $word] < 0} { lappend names $word }
    }
    return $names
}

proc datasheet::pin_table {path cell meanings} {
    set lines [list "| Pin | Direction | Meaning |" "|---|---|---|"]
    foreach port [subckt_ports $path $cell] {
        if {![dict exists $meanings $port]} { error "$path: port $port of $cell has no meaning in the datasheet" }
        lassign [dict get $meanings $port] direction meaning
        lappend lines "| $port | $direction | $meaning |"
    }
    join $lines \n
}

# Modes: each control pin's level as the mode's own testbench drives it. The pins swing to the
# supply, so a fixed voltage is not a logic level.

proc datasheet::mode_table {modes} {
    variable root
    set pins {en mute byp byp_n}
    set lines [list "| Mode | [join $pins { | }] | Operation |" "|---[string repeat |--- [expr {[llength $pins] + 1}]]|"]
    foreach {mode deck operation} $modes {
        set levels {}
        foreach pin $pins {
            set level [deck_setting [file join $root $deck] "^\\s*V$pin\\s+\\S+\\s+\\S+\\s+dc\\s+(\\S+)"]
            switch -- $level {
                0 { lappend levels 0 }
                "{vdd}" { lappend levels vdd }
                default { error "$deck drives $pin at $level, which is neither 0 nor {vdd}" }
            }
        }
        lappend lines "| $mode | [join $levels { | }] | $operation |"
    }
    join $lines \n
}

# Control logic: lna_ctrl's ports and parameters from its RTL, their meaning from here

# Ports of a module's ANSI header as {name direction range}, the range empty for a single bit. Any line of
# the header that is not a parameter, a port or bare punctuation fails, so a new port style is not missed.
proc datasheet::rtl_header {path module} {
    set ports {}
    set parameters [dict create]
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim [regsub {//.*$} $line {}]]
        if {!$inside} {
            if {[regexp "^module\\s+$module\\M" $text]} { set inside 1 }
            continue
        }
        if {[regexp {^\);$} $text]} { return [list $ports $parameters] }
        set port {^(input|output|inout)\s+(?:logic\s+|wire\s+|reg\s+)?(\[[^\]]+\]\s*)?(\w+)\s*,?$}
        if {[regexp $port $text -> direction range name]} {
            lappend ports [list $name $direction [string trim $range]]
        } elseif {[regexp {^parameter\s+(?:[\w ]+\s+)?(\w+)\s*=\s*([^,]+?)\s*,?$} $text -> name value]} {
            dict set parameters $name $value
        } elseif {![regexp {^(#\s*\(|\)\s*\(|\(|\))?$} $text]} {
            error "$path:$number: '$line' is not read as a port of $module"
        }
    }
    if {$inside} { error "$path: the header of $module does not end" }
    error "$path has no module $module"
}

proc datasheet::rtl_parameter {path module name} {
    set parameters [lindex [rtl_header $path $module] 1]
    if {![dict exists $parameters $name]} { error "$path: $module has no parameter $name" }
    set value [dict get $parameters $name]
    if {![string is integer -strict $value]} { error "$path: $name is '$value', not a number" }
    return $value
}

proc datasheet::rtl_pin_table {path module meanings} {
    variable root
    set ports [lindex [rtl_header [file join $root $path] $module] 0]
    if {![llength $ports]} { error "$path: $module has no ports" }
    set lines [list "| Pin | Direction | Meaning |" "|---|---|---|"]
    set names {}
    foreach port $ports {
        lassign $port name direction range
        lappend names $name
        if {![dict exists $meanings $name]} { error "$path: port $name of $module has no meaning in the datasheet" }
        lappend lines "| $name$range | $direction | [dict get $meanings $name] |"
    }
    foreach name [dict keys $meanings] {
        if {$name ni $names} { error "$path: $module has no port $name, which the datasheet describes" }
    }
    join $lines \n
}

# mode_controls.txt: ngspice wrdata of v(en) v(mute) v(byp) idd v(in), each vector after a time column
# of its own. Returns {time en mute byp idd} points.
proc datasheet::read_controls {path} {
    set points {}
    set number 0
    foreach fields [table::read_rows $path 10 "ten columns of wrdata output"] {
        incr number
        set time [lindex $fields 0]
        foreach column {2 4 6 8} {
            if {[lindex $fields $column] != $time} { error "$path:$number: the time columns differ" }
        }
        lappend points [list $time {*}[lmap column {1 3 5 7} { lindex $fields $column }]]
    }
    return $points
}

# Edges of a PWL source's points as {time rise|fall}, each at the start of its ramp
proc datasheet::pwl_edges {points} {
    set edges {}
    set last {}
    foreach {time value} $points {
        if {$last ne "" && $value != [lindex $last 1]} {
            lappend edges [list [lindex $last 0] [expr {$value > [lindex $last 1] ? "rise" : "fall"}]]
        }
        set last [list $time $value]
    }
    return $edges
}

# The mode run's own deck: the logic's supply level, clock and settle, and the times at which rst_n and
# gain_step change, as {time rise|fall} edges
proc datasheet::read_mode_deck {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set deck [dict create]
    set bits [dict create]
    foreach line $lines {
        if {[regexp {^\.model\s+output_bridge\s+dac_bridge\s.*\mout_high=(\S+)} $line -> vdd]} {
            dict set deck vdd $vdd
        } elseif {[regexp {^\.model\s+clock\s+d_osc\s.*\mfreq_array=\[\s*(\S+)\s+(\S+)\s*\]} $line -> low high]} {
            if {$low != $high} { error "$path: the clock runs at $low and $high Hz" }
            dict set deck clock_hz $low
        } elseif {[regexp {^asettle(\d+)\s+\S+\s+tie_(high|low)\s*$} $line -> bit level]} {
            dict set bits $bit [expr {$level eq "high"}]
        } elseif {[regexp {^V(rst_n|gain_step)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$} $line -> name points]} {
            dict set deck $name [pwl_edges [regexp -all -inline {\S+} $points]]
        }
    }
    foreach key {vdd clock_hz rst_n gain_step} {
        if {![dict exists $deck $key]} { error "$path: no $key found" }
    }
    set settle 0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {![dict exists $bits $bit]} { error "$path: settle bit $bit is not tied" }
        incr settle [expr {[dict get $bits $bit] << $bit}]
    }
    dict set deck settle $settle
    if {[lmap edge [dict get $deck rst_n] { lindex $edge 1 }] ne "rise"} {
        error "$path: rst_n is not released exactly once"
    }
    if {[lmap edge [dict get $deck gain_step] { lindex $edge 1 }] ne "rise fall"} {
        error "$path: gain_step does not rise once and then fall once"
    }
    return $deck
}

# Plots

proc datasheet::write_columns {path points} {
    set lines {}
    foreach point $points { lappend lines [join $point " "] }
    write_text $path "[join $lines \n]\n"
}

# using is a list of columns to draw from each corner's file, in the corner's colour. The first is
# drawn solid and any other dotted, because dashes mark the limits. gnuplot repeats its colours after
# eight linetypes, so the ninth and tenth corner get colours of their own.
proc datasheet::plot {work name title settings corners data_name using source} {
    set curves {}
    set type 0
    foreach corner $corners {
        incr type
        set key "title '$corner'"
        set dashes 1
        foreach columns $using {
            lappend curves "'[file join $work ${data_name}_$corner.dat]' using $columns with lines linetype $type\
dashtype $dashes linewidth 1.5 $key"
            set key notitle
            set dashes 3
        }
    }
    set script [join [list \
        "set terminal pngcairo size 640,400 noenhanced font 'sans,9'" \
        "set output '[file join $work datasheet_$name.png]'" \
        "set title '$title'" \
        "set grid" "set tmargin 3.5" \
        "set key below maxrows 2 width 1" \
        "set linetype 9 linecolor rgb '#8c564b'" "set linetype 10 linecolor rgb '#17becf'" \
        "set label 1 'generated by $datasheet::generator from $source' at screen 0.99,0.975 right font ',7' textcolor rgb 'gray40'" \
        {*}$settings \
        "plot [join $curves ", \\\n    "]"] \n]
    set path [file join $work $name.gp]
    write_text $path "$script\n"
    if {[catch {exec gnuplot $path 2>@1} message]} { error "gnuplot $path: $message" }
    set png [file join $work datasheet_$name.png]
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
}

proc datasheet::limit_of {config row bound} {
    foreach spec [dict get $config specs] {
        if {[dict get $spec name] eq $row} {
            if {![dict exists $spec $bound]} { error "row $row has no $bound" }
            return [dict get $spec $bound]
        }
    }
    error "no row $row in [dict get $config name]"
}

proc datasheet::draw_plots {work corners config source} {
    set band "set object 1 rectangle from 0.7, graph 0 to 4.2, graph 1 fillcolor rgb '#eeeeee' fillstyle solid noborder behind"
    set log_frequency [list "set logscale x" "set xrange \[0.01:20\]" "set xlabel 'frequency (GHz)'" $band]

    plot $work s21 "S21 on the extracted core" [concat $log_frequency [list \
        "set yrange \[-10:25\]" "set ylabel 'S21 (dB)'" \
        "set arrow 1 from 0.7,[limit_of $config s21 min] to 4.2,[limit_of $config s21 min] nohead dashtype 2 linewidth 2"]] \
        $corners sparams 1:2 "$source, stability bench"
    plot $work s11 "S11 on the extracted core" [concat $log_frequency [list \
        "set yrange \[-40:0\]" "set ylabel 'S11 (dB)'" \
        "set arrow 1 from 0.7,[limit_of $config s11 max] to 4.2,[limit_of $config s11 max] nohead dashtype 2 linewidth 2"]] \
        $corners sparams 1:3 "$source, stability bench"
    plot $work k "Rollett K on the extracted core" [concat $log_frequency [list \
        "set logscale y" "set yrange \[0.5:300\]" "set ylabel 'K'" \
        "set arrow 1 from 0.01,[limit_of $config k min] to 20,[limit_of $config k min] nohead dashtype 2 linewidth 2"]] \
        $corners sparams 1:4 "$source, stability bench"
    plot $work nf "Noise figure on the extracted core, small-signal estimate from .noise" [list \
        "set xrange \[0.7:4.2\]" "set xlabel 'frequency (GHz)'" "set ylabel 'NF (dB)'" \
        "set arrow 1 from 0.7,[limit_of $config nf max] to 4.2,[limit_of $config nf max] nohead dashtype 2 linewidth 2"] \
        $corners noise {($1/1e9):2} "$source, noise bench"
    plot $work compression "Gain against input power at 2.4 GHz, transient on the extracted core" [list \
        "set xlabel 'input power (dBm)'" "set ylabel 'gain (dB)'" \
        "set arrow 1 from first [limit_of $config p1db min], graph 0 to first [limit_of $config p1db min], graph 1 nohead dashtype 2 linewidth 2"] \
        $corners steps 1:2 "$source, compression bench"

    set s21_min [limit_of $config bypass_s21 min]
    set s11_max [limit_of $config bypass_s11 max]
    plot $work bypass "S21 and S11 in bypass on the extracted core" [list \
        "set xrange \[0.7:4.2\]" "set yrange \[-30:0\]" "set xlabel 'frequency (GHz)'" "set ylabel 'S21 and S11 (dB)'" \
        "set arrow 1 from 0.7,$s21_min to 4.2,$s21_min nohead dashtype 2 linewidth 2" \
        "set arrow 2 from 0.7,$s11_max to 4.2,$s11_max nohead dashtype 2 linewidth 2" \
        "set label 2 'S21 limit' at 4.15,$s21_min right offset 0,0.7" \
        "set label 3 'S11 limit' at 4.15,$s11_max right offset 0,-0.7"] \
        $corners bypass {1:2 1:3} "$source, bypass bench"
}

# Timing diagram of the mode run: en, mute and byp stacked over the supply current, for the change to
# bypass in ns from gain_step rising and for the change to high gain in us from gain_step falling
proc datasheet::draw_controls {work folder source} {
    set deck [read_mode_deck [file join $folder mode.sp]]
    set path [file join $folder mode_controls.txt]
    set points [read_controls $path]
    set vdd [dict get $deck vdd]
    set cycle [expr {1.0 / [dict get $deck clock_hz]}]
    lassign [dict get $deck gain_step] rise fall
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    set to_bypass [lindex $rise 0]
    set to_high_gain [lindex $fall 0]

    # The run must reach the bypass opening and mute's release: up to three cycles of synchroniser and
    # output register, then settle + 2
    if {$last < $to_high_gain + ([dict get $deck settle] + 5) * $cycle} {
        error "$path ends before the bypass opens on the way to high gain"
    }

    # Windows, each {name origin from to scale}
    set windows [list \
        bypass $to_bypass -50e-9 750e-9 1e9 \
        high_gain $to_high_gain -0.5e-6 [expr {$last - $to_high_gain}] 1e6]
    foreach {name origin from to scale} $windows {
        if {$first > $origin + $from || $last < $origin + $to} { error "$path does not cover the change to $name" }
        # one point either side of the window as well, so that the traces reach its edges
        set first_index [lsearch -bisect -real -index 0 $points [expr {$origin + $from}]]
        set last_index [lsearch -bisect -real -index 0 $points [expr {$origin + $to}]]
        set last_index [expr {min([llength $points] - 1, $last_index + 1)}]
        set lines {}
        foreach point [lrange $points $first_index $last_index] {
            lassign $point time en mute byp idd
            lappend lines [format "%.6g %.4f %.4f %.4f %.5g" [expr {($time - $origin) * $scale}] \
                [expr {$en / $vdd + 3.0}] [expr {$mute / $vdd + 1.5}] [expr {$byp / $vdd}] [expr {$idd * 1e3}]]
        }
        write_text [file join $work controls_$name.dat] "[join $lines \n]\n"
    }

    set png [file join $work datasheet_controls.png]
    set panels {
        bypass {to bypass} {time from gain_step rising (ns)} {-50:750} 0.08 0.47
        high_gain {to high gain} {time from gain_step falling (us)} {-0.5:*} 0.58 0.97
    }
    set script [list \
        "set terminal pngcairo size 900,520 noenhanced font 'sans,9'" \
        "set output '$png'" \
        "set multiplot title 'lna_ctrl RTL driving the extracted core, co-simulated'" \
        "set label 1 'generated by $datasheet::generator from $source' at screen 0.99,0.02 right font ',7' textcolor rgb 'gray40'" \
        "set grid"]
    foreach {name title xlabel xrange left right} $panels {
        set data [file join $work controls_$name.dat]
        lappend script \
            "set lmargin at screen $left" "set rmargin at screen $right" \
            "set tmargin at screen 0.88" "set bmargin at screen 0.52" \
            "set title '$title'" "set xrange \[$xrange\]" "set format x ''" "unset xlabel" \
            "set yrange \[-0.3:4.5\]" "set ytics ('byp' 0.5, 'mute' 2.0, 'en' 3.5)" "unset ylabel" \
            "set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2 linecolor rgb 'gray40'" \
            "plot '$data' using 1:2 with lines linetype 1 linewidth 1.5 notitle,\
'' using 1:3 with lines linetype 2 linewidth 1.5 notitle,\
'' using 1:4 with lines linetype 3 linewidth 1.5 notitle" \
            "set tmargin at screen 0.50" "set bmargin at screen 0.12" \
            "unset title" "set format x '% g'" "set xlabel '$xlabel'" \
            "set yrange \[*:*\]" "set ytics auto" "set ylabel 'supply current (mA)'" \
            "plot '$data' using 1:5 with lines linetype 4 linewidth 1.5 notitle" \
            "unset arrow 1"
    }
    lappend script "unset multiplot"
    set gp [file join $work controls.gp]
    write_text $gp "[join $script \n]\n"
    if {[catch {exec gnuplot $gp 2>@1} message]} { error "gnuplot $gp: $message" }
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
}

# The document

proc datasheet::shown_path {path} {
    variable root
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

proc datasheet::format_number {value digits} {
    format %.${digits}f $value
}

proc datasheet::row_table {rows} {
    set lines [list "| Row | Limit | Worst | Where | Best | Unit | Status | Source | Run |" "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set worst [dict get $row worst]
        set best [dict get $row best]
        if {$worst eq ""} { set worst "not measured" }
        lappend lines "| [escape [dict get $row about]] | [dict get $row limit] | $worst | [dict get $row where] |\
$best | [dict get $row unit] | [status_text [dict get $row status] [dict get $row out_of_reach]] |\
[dict get $row source] | [dict get $row config], [lindex [split [dict get $row figure] .] 0] |"
    }
    join $lines \n
}

proc datasheet::corner_table {config} {
    set lines [list "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |" "|---|---|---|---|---|"]
    foreach corner [dict get $config corners] {
        set rc typical
        if {[dict exists $corner res]} { set rc "[dict get $corner res] R, [dict get $corner cap] C" }
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] |\
[dict get $corner temp] | $rc |"
    }
    join $lines \n
}

proc datasheet::current_table {corners data} {
    set lines [list \
        "| Corner | Stage 1 (mA) | Stage 2 (mA) | Bias (mA) | Supply, schematic (mA) | Supply, extracted (mA) | Power, extracted (mW) |" \
        "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        dict with data $corner {
            set bias [expr {$idd_schematic - $id1 - $id3}]
            lappend lines "| $corner | [format_number $id1 2] | [format_number $id3 2] | [format_number $bias 2] |\
[format_number $idd_schematic 2] | [format_number $idd 2] | [format_number $power 1] |"
        }
    }
    join $lines \n
}

proc datasheet::figures_table {corners values path} {
    set labels {
        s21 {S21, least from 0.7 to 4.2 GHz (dB)}
        s11 {S11, greatest from 0.7 to 4.2 GHz (dB)}
        nf {NF, greatest from 0.7 to 4.2 GHz (dB)}
        p1db {input P1dB at 2.4 GHz (dBm)}
        k {K, least from 10 MHz to 20 GHz}
        function {transient gain at 2.4 GHz (dB)}
    }
    set lines [list "| Figure | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"]
    foreach {row label} $labels {
        set cells {}
        foreach corner $corners {
            set value [value_at $values $row $corner $path]
            lappend cells [format_number $value 2]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    join $lines \n
}

proc datasheet::run_table {records} {
    variable configs
    set lines [list "| Configuration | Report written | Verdict | Files hashed by the run | Changed since |" "|---|---|---|---|---|"]
    foreach {name path} $configs {
        dict with records $name {
            set changes [expr {[llength $changed] ? [join $changed {, }] : "none"}]
            lappend lines "| $path | $stamp | $verdict | $inputs | $changes |"
        }
    }
    join $lines \n
}

proc datasheet::model_section {runs rows} {
    set folder [file join $runs lna spec model tt]
    set lines [list "| Row | Limit | Worst | Status |" "|---|---|---|---|"]
    foreach row $rows {
        if {[dict get $row source] ne "model"} continue
        set worst "not measured"
        if {[dict get $row worst] ne ""} { set worst [string trim "[dict get $row worst] [dict get $row unit]"] }
        lappend lines "| [escape [dict get $row about]] | [dict get $row limit] [dict get $row unit] | $worst |\
[status_text [dict get $row status]] |"
    }
    set text "The Verilog-A model is judged by these rows of the table above:\n\n[join $lines \n]"
    if {[lsearch -exact [lmap row $rows { dict get $row figure }] model.bypass_model_error_db] >= 0} {
        append text "\n\nThe model also has the bypass state. Its bypass row compares the model's S21 in bypass at\
2.4 GHz with the extracted core's at the same corner."
    }
    if {![file isdirectory $folder]} {
        append text "\n\nThe run holds no model bench at tt, so the model's own S21 is not measured yet."
        return $text
    }
    set lines [list "| Figure | Value |" "|---|---|"]
    foreach log {command.log run.log post.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            dict for {name value} [read_figures $path] { lappend lines "| $name | $value |" }
        }
    }
    if {[llength $lines] == 2} { error "$folder: the model bench printed no figures" }
    append text "\n\nThe model bench printed these figures at tt:\n\n[join $lines \n]"
    return $text
}

# A time in seconds as microseconds, to 10 ns
proc datasheet::microseconds {seconds} {
    format %g [expr {round($seconds * 1e8) / 100.0}]
}

proc datasheet::logic_table {runs} {
    variable logic_figures
    variable logic_corner
    variable bench_sources
    set lines [list "| Figure | Value | Unit | Meaning | Source | Run |" "|---|---|---|---|---|---|"]
    set printed [dict create]
    foreach {bench name unit meaning} $logic_figures {
        set path [file join $runs lna spec $bench $logic_corner command.log]
        if {![dict exists $printed $bench]} { dict set printed $bench [read_figures $path] }
        set value [figure [dict get $printed $bench] $name $path]
        lappend lines "| $name | $value | $unit | $meaning | [dict get $bench_sources $bench] | lna, $bench |"
    }
    join $lines \n
}

proc datasheet::control_section {runs} {
    variable control_rtl
    variable clock_range
    variable root
    set folder [file join $runs lna spec mode tt]
    set deck [read_mode_deck [file join $folder mode.sp]]
    set points [read_controls [file join $folder mode_controls.txt]]
    set unmute [rtl_parameter [file join $root $control_rtl] lna_ctrl UNMUTE_CYCLES]
    set settle [dict get $deck settle]
    set clock_mhz [expr {[dict get $deck clock_hz] / 1e6}]
    set wait_us [expr {$settle / $clock_mhz}]
    set slow_settle [expr {int(ceil($wait_us * [lindex $clock_range 0] - 1e-9))}]
    lassign [dict get $deck gain_step] rise fall

    set meanings [dict create \
        clk "reference clock, [lindex $clock_range 0] to [lindex $clock_range 1] MHz" \
        rst_n "asynchronous reset, active low and released on the clock. Hold it low while the supply ramps." \
        gain_step "1 requests bypass and 0 high gain, asynchronous" \
        settle "start-up wait in clock cycles, from en rising to the bypass opening" \
        en "to lna's en, 1 runs the amplifier" \
        mute "to lna's mute, 1 silences stage 2" \
        byp "to lna's byp, 1 closes the bypass" \
        byp_n "to lna's byp_n, the complement of byp" \
        ready "1 once the requested mode is reached, 0 while a change is under way"]

    return "## Control logic

lna_ctrl ($control_rtl) sets the mode. It takes the receiver's gain-step request, which may change at any\
time, and drives en, mute, byp and byp_n in an order that never closes the bypass around an unmuted amplifier and\
never leaves the signal path open. It is synthesised on sky130hd through the stock OpenROAD flow. Every output\
comes straight from a flip-flop, so the pins do not glitch.

[rtl_pin_table $control_rtl lna_ctrl $meanings]

### Changing mode

A change to bypass takes three clock cycles. mute rises first, which silences stage 2. On the next cycle byp\
rises and byp_n falls, which closes the bypass, and on the cycle after that en falls and ready rises.

A change to high gain starts with en rising while mute and byp are still high, so the amplifier starts up muted\
with the bypass closed. settle + 1 cycles later byp falls and byp_n rises, and mute falls on the next cycle.\
ready rises UNMUTE_CYCLES + 1 = [expr {$unmute + 1}] cycles after mute falls. Note that ready does not wait for\
the amplifier. Stage 2 goes on settling for some microseconds after mute is released (timing diagram below),\
and the row mode_change_high_gain judges the whole change.

Reset (rst_n low) puts the outputs into the muted bypass state at once: en, byp_n and ready low, mute and byp\
high. Once rst_n is released, the logic runs the sequence to high gain whatever gain_step is, and only then\
follows gain_step.

gain_step and the release of rst_n each pass through two flip-flops, so the first output edge comes two to\
three clock cycles after gain_step changes. gain_step is read as a level, and only while ready is high. A change\
during a sequence is acted on when the sequence ends, and a pulse that is gone by then is ignored.

### Clock and start-up wait

The reference clock may run from [lindex $clock_range 0] to [lindex $clock_range 1] MHz. settle counts clock\
cycles, so it must be set for the clock in use. The mode bench's settle = $settle gives [format %g $wait_us] us\
at [format %g $clock_mhz] MHz, and the same wait needs settle = $slow_settle at [lindex $clock_range 0] MHz.

### Timing diagram

!\[lna_ctrl driving the extracted core\](datasheet_controls.png)

The diagram comes from the mode bench's run at tt in [shown_path [file join $runs lna]]. lna_ctrl's RTL runs in\
Icarus, co-simulated with the extracted core through ngspice's d_cosim, and each output drives its pin through\
one of the kit's buf_2 cells and 1 kohm. The clock runs at [format %g $clock_mhz] MHz with settle = $settle.\
rst_n is released at [microseconds [lindex [dict get $deck rst_n] 0 0]] us, gain_step rises at\
[microseconds [lindex $rise 0]] us and falls at [microseconds [lindex $fall 0]] us, and the run ends at\
[microseconds [lindex $points end 0]] us. The left panels show the change to bypass and the right panels the\
change to high gain, each timed from its gain_step edge (dashed). On the right, byp and mute fall one cycle\
apart, which the scale does not resolve. The sequence after reset is the same as the change to high gain. The\
rows mode_change_bypass and mode_change_high_gain judge the time that each change takes.

### Verification and the routed block

The logic's figures come from two benches of signoff/lna.toml that no process, supply or temperature corner\
bears on, so signoff runs each of them once, at tt. The ctrl bench simulates the RTL in Icarus against its\
self-checking testbench, every case at [lindex $clock_range 0] and [lindex $clock_range 1] MHz, so its source is\
RTL. The flow bench runs the stock OpenROAD flow and reads the routed block, so its source is routed logic. The\
rows that judge these figures give the timing corners.

[logic_table $runs]

The amplifier's power row and supply currents count lna's own supply alone, so the logic's power is in\
neither.

!\[routed lna_ctrl\](lna_ctrl.png)

The picture of the routed block is drawn by `make flow` from the GDS of its own flow run in build/flow\
(doc/layout_png.py), not from the sign-off run."
}

proc datasheet::document {runs corners lna rows data records commit values} {
    variable generator
    set values_path [file join $runs lna spec values.csv]
    set vdd_values {}
    set temp_values {}
    foreach corner [dict get $lna corners] {
        lappend vdd_values [dict get $corner vdd]
        lappend temp_values [dict get $corner temp]
    }
    set vdd_range "[tcl::mathfunc::min {*}$vdd_values] to [tcl::mathfunc::max {*}$vdd_values] V"
    set temp_range "[tcl::mathfunc::min {*}$temp_values] to [tcl::mathfunc::max {*}$temp_values] C"

    set control_pins {
        en {{logic input} "1 runs both stages and the bias, 0 opens the supply headers and stops the bias"}
        mute {{logic input} "1 holds M3's gate at vss, which silences stage 2"}
        byp {{logic input} "1 closes the series switches that join rfin and rfout to the bypass line"}
        byp_n {{logic input} "1 closes the shunt switch that grounds the bypass line, the complement of byp"}
    }
    set core_pins {
        rfin {input "RF input, 50 ohm, AC coupled"}
        s1_out {output "stage 1 output, joined to s2_in in lna"}
        s2_in {input "stage 2 input"}
        rfout {output "RF output into 50 ohm, AC coupled"}
        lm_a {analog "midpoint inductor, M1 drain side"}
        lm_b {analog "midpoint inductor, M2 source side"}
        vdd {supply "supply"}
        vss {ground "ground and substrate"}
    }
    set core_pins [dict merge $core_pins $control_pins]
    set inductor_pins {
        a {analog "to lm_a"}
        b {analog "to lm_b"}
    }
    set top_pins {
        rfin {input "RF input, 50 ohm, AC coupled"}
        rfout {output "RF output into 50 ohm, AC coupled"}
        vdd {supply "supply"}
        vss {ground "ground and substrate"}
    }
    set top_pins [dict merge $top_pins $control_pins]

    set modes {
        {high gain} benches/high_gain.inc "amplifier running, bypass open with its line grounded"
        bypass benches/bypass.inc "amplifier powered down and muted, rfin joined to rfout through the series switches"
    }

    set sections {}
    lappend sections "# altband-cascode-lna datasheet

*This datasheet and its plots are generated by `make datasheet` ($generator) from the sign-off runs in\
[shown_path $runs]. Do not edit it by hand.*

altband-cascode-lna is a 0.7 to 4.2 GHz low-noise amplifier hard block on SKY130 for multi-band cellular and GNSS\
receivers. The input stage is a cascode with resistive shunt feedback and an inductor between its common-source and\
common-gate devices. The output stage is a common-source amplifier with resistive shunt feedback that drives 50 ohm.\
Stage 1's feedback is DC-coupled, so it sets its own current through RD1. A constant-gm beta\
multiplier with a start-up branch biases the cascode gate and a replica of M3 that sets stage 2's current. For a\
gain step, the amplifier can be powered down and bypassed by nMOS switches from rfin to rfout. There is no trim.\
The core (lna_core) is drawn in Magic, and the midpoint inductor (inductor_q10) and the interstage join are placed at the level above (lna).

!\[layout of lna_core\](layout.png)"

    lappend sections "## Pins

The core, lna_core:

[pin_table circuits/lna_core.spice lna_core $core_pins]

The midpoint inductor, inductor_q10 (6.81 nH with Q = 10 at 4 GHz in lna):

[pin_table circuits/inductor_q10.spice inductor_q10 $inductor_pins]

The amplifier, lna, with the inductor and the interstage join in place:

[pin_table circuits/lna.spice lna $top_pins]"

    lappend sections "## Modes

The control logic sets one of two modes. Every row of the amplifier is judged in high gain, except the rows of\
the bypass, bypass_compression, mute, enable and mode benches, which the Run column names.

[mode_table $modes]

The control pins swing from 0 to vdd, and every testbench drives them through 1 kohm. The mode bench drives them\
from lna_ctrl itself, in the order that the next section gives, and its rows judge the time each change takes\
and the kick at rfin."

    lappend sections [control_section $runs]

    lappend sections "## Operating conditions

The supply range is $vdd_range and the temperature range is $temp_range. Every row is judged at these corners:

[corner_table $lna]"

    lappend sections "## Sign-off runs

Every figure below comes from these runs. The runs do not record their commit, so the commit is taken from git\
when the datasheet is generated ($commit), and the files that each run hashed into its report.json are compared\
with that tree. Any file listed as changed means that the figures belong to an earlier state of the design. The\
time of each report is that of its report.json file.

[run_table $records]

The rows of signoff/lna.toml are judged on the C-only extraction of lna_core, with the midpoint inductor and the\
interstage estimate of circuits/lna.spice around it, so their source is extracted. The rows of\
signoff/lna_schematic.toml need the schematic's devices and are judged on the schematic. Rows whose bench simulates\
the Verilog-A model have the model as source, and the control logic's rows have RTL or routed logic. Noise\
figures are small-signal estimates from .noise with a 50 ohm source at 290 K, and the noise of M1's gate\
resistance is added from its finger geometry."

    lappend sections "## Supply current

Stage currents come from the op bench on the schematic (M1 for stage 1, M3 for stage 2, and the rest of the supply\
current for the bias). The extracted supply current and power come from the function bench's transient after\
start-up. The power row is judged at tt alone, where the specification states it, so the [limit_of $lna power max] mW limit does not\
apply to the other corners.

[current_table $corners $data]"

    lappend sections "## Specification

Worst is the row's figure at the corner or sample given under Where, and Best the other end of its range over the\
corners and samples. A row that is not met reads unmet, and out of reach is added where its configuration\
records three attempts at it under doc/attempts. Stretch rows are printed but gate nothing. Run names the\
configuration and the bench whose figure the row judges.

[row_table $rows]"

    lappend sections "## Figures at each corner

These are the extracted core's figures from the same run.

[figures_table $corners $values $values_path]"

    lappend sections "## Plots

The shaded band is 0.7 to 4.2 GHz and the dashed line is the row's limit. S-parameters and K come from the\
stability bench's sweep from 10 MHz to 20 GHz.

!\[S21\](datasheet_s21.png)

!\[S11\](datasheet_s11.png)

The noise figure is drawn as the noise bench's post step computes it, with the gate-resistance term, so its\
greatest value at each corner is the nf row's figure.

!\[noise figure\](datasheet_nf.png)

Gain against input power comes from the compression bench's transient staircase at 2.4 GHz. The dashed line is\
the input 1 dB compression limit.

!\[compression\](datasheet_compression.png)

!\[Rollett K\](datasheet_k.png)

S21 and S11 in bypass come from the bypass bench on the extracted core, swept from 0.7 to 4.2 GHz with the\
amplifier powered down. S21 is drawn solid and S11 dotted, and the dashed lines are their limits in\
bypass.

!\[S21 and S11 in bypass\](datasheet_bypass.png)"

    lappend sections "## Model

[model_section $runs $rows]

The model is a behavioural two-port fitted at each corner to the extracted core: small signal from 0.5 to\
6 GHz, compression at 2.4 GHz and white input noise fitted at 2.4 GHz, so its noise figure reads low at\
4.2 GHz. It has no supply, bias or temperature of its own, and says nothing about stability out of band.\
doc/model.rst gives its equations and scope."

    lappend sections "## Views

`make views` writes the views of this block into build/views. For each of the five locked corners there\
is a Touchstone file, lna_CORNER.s2p, with the extracted core's S-parameters from 0.1 to 20 GHz and the\
amplifier's four noise parameters from 0.7 to 4.2 GHz in its noise section, and beside it\
lna_CORNER_bypass.s2p with the same for the bypass mode. The high-gain noise parameters include M1's gate\
resistance as the noise bench adds it. The model card lna_CORNER_model.spice, fitted at that corner, holds\
both modes (bypass=1 on the instance selects the bypass), and the compiled model lna.osdi is loaded by\
ngspice with pre_osdi. The noise parameters come from .noise runs at seven source impedances, fitted by\
least squares (doc/cascade.rst)."

    return "[join $sections \n\n]\n"
}

proc datasheet::main {argv} {
    variable root
    variable configs
    set options [dict create --runs [file join $root build signoff] --out [file join $root doc] \
        --work [file join $root build datasheet]]
    if {[llength $argv] % 2} { error "options come in pairs" }
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key [file normalize $value]
    }
    set runs [dict get $options --runs]
    set out [dict get $options --out]
    set work [dict get $options --work]
    if {[auto_execok gnuplot] eq ""} { error "gnuplot is not installed" }

    # Tables and reports
    set rows {}
    set records [dict create]
    foreach {name path} $configs {
        set spec [file join $runs $name spec]
        set table [read_table [file join $spec table.md]]
        set values [read_values [file join $spec values.csv]]
        set report [read_report [file join $runs $name report.json]]
        set config [read_config $path]
        dict set config_of $name $config
        dict set values_of $name $values
        lappend rows {*}[joined_rows $config $table $values]
        dict set records $name [run_record $runs $name $report]
    }
    set lna [dict get $config_of lna]
    set corners {}
    foreach corner [dict get $lna corners] { lappend corners [dict get $corner name] }

    # Sweeps
    file delete -force $work
    file mkdir $work
    set data [dict create]
    foreach corner $corners {
        set sweeps [corner_data $runs $corner [dict get $values_of lna]]
        dict set data $corner [dict remove $sweeps sparams bypass noise steps]
        write_columns [file join $work sparams_$corner.dat] [dict get $sweeps sparams]
        write_columns [file join $work bypass_$corner.dat] [dict get $sweeps bypass]
        write_columns [file join $work noise_$corner.dat] [dict get $sweeps noise]
        write_columns [file join $work steps_$corner.dat] [dict get $sweeps steps]
    }
    draw_plots $work $corners $lna [shown_path [file join $runs lna]]
    draw_controls $work [file join $runs lna spec mode tt] "[shown_path [file join $runs lna]], mode bench at tt"

    set layout [file join $root doc layout.png]
    if {![file exists $layout]} { error "$layout is missing: run \$PYTHON_EXE doc/layout_png.py" }
    set routed [file join $root doc lna_ctrl.png]
    if {![file exists $routed]} { error "$routed is missing: run make flow" }
    set text [document $runs $corners $lna $rows $data $records [git_commit] [dict get $values_of lna]]
    write_text [file join $work datasheet.md] $text

    # Nothing reaches the output folder until every part is made
    file mkdir $out
    foreach name {s21 s11 nf compression k bypass controls} {
        file copy -force [file join $work datasheet_$name.png] $out
    }
    foreach picture [list $layout $routed] {
        if {[file normalize [file join $out [file tail $picture]]] ne [file normalize $picture]} {
            file copy -force $picture $out
        }
    }
    file copy -force [file join $work datasheet.md] $out
    puts "datasheet: [file join $out datasheet.md] from $runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
