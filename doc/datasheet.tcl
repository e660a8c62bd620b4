# Writes doc/datasheet.md and its plots from the last sign-off runs under build/signoff.
# usage: tclsh doc/datasheet.tcl [--runs build/signoff] [--out doc] [--work build/datasheet]

package require json
package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator doc/datasheet.tcl

    # The locked limits give the model's rows the figures model.s21_error_db and model.iip3_dbm,
    # so a row whose figure comes from one of these benches simulates the Verilog-A model.
    variable model_benches {model}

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

# Where a row's figure comes from: model (a bench that simulates the Verilog-A model), schematic or
# extracted. netlists are the values.csv netlist entries of the row, empty while it is not measured.
proc datasheet::row_source {figure netlists layout} {
    variable model_benches
    set bench [lindex [split $figure .] 0]
    if {$bench in $model_benches} { return model }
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

proc datasheet::status_text {status} {
    set text [string map {"missed" "unmet" " on the schematic" ""} $status]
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

# Modes: each control pin's level as the mode's own testbench drives it

proc datasheet::mode_table {modes} {
    variable root
    set pins {en mute byp byp_n}
    set lines [list "| Mode | [join $pins { | }] | Operation |" "|---[string repeat |--- [expr {[llength $pins] + 1}]]|"]
    foreach {mode deck operation} $modes {
        set levels {}
        foreach pin $pins {
            set volts [deck_setting [file join $root $deck] "^\\s*V$pin\\s+\\S+\\s+\\S+\\s+dc\\s+(\\S+)"]
            if {$volts eq "0"} {
                lappend levels 0
            } elseif {$volts eq "1.8"} {
                lappend levels 1
            } else {
                error "$deck drives $pin at $volts V, which is not a logic level"
            }
        }
        lappend lines "| $mode | [join $levels { | }] | $operation |"
    }
    join $lines \n
}

# Plots

proc datasheet::write_columns {path points} {
    set lines {}
    foreach point $points { lappend lines [join $point " "] }
    write_text $path "[join $lines \n]\n"
}

# using is a list of columns to draw from each corner's file, in the corner's colour. The first is
# drawn solid and any other dotted, because dashes mark the limits.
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
$best | [dict get $row unit] | [status_text [dict get $row status]] | [dict get $row source] |\
[dict get $row config], [lindex [split [dict get $row figure] .] 0] |"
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

The control logic sets one of two modes. Every row of the specification is judged in high gain, except the rows of\
the bypass, bypass_compression, mute, enable and mode benches, which the Run column names.

[mode_table $modes]

The logic inputs take 0 and 1.8 V levels, and every testbench drives them through 1 kohm. The logic changes\
mode in an order that never lets the closed bypass join rfin and rfout around a running stage 2. To bypass,\
mute rises first, byp and byp_n follow a cycle later and en falls a cycle after that. To high gain, en rises\
first, the bypass opens once the amplifier has had its start-up wait and mute falls a cycle later. The mode\
bench drives this order, and its rows judge the time each change takes and the kick at rfin."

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
the Verilog-A model have the model as source. Noise figures are small-signal estimates from .noise with a 50 ohm\
source at 290 K, and the noise of M1's gate resistance is added from its finger geometry."

    lappend sections "## Supply current

Stage currents come from the op bench on the schematic (M1 for stage 1, M3 for stage 2, and the rest of the supply\
current for the bias). The extracted supply current and power come from the function bench's transient after\
start-up. The power row is judged at tt alone, where the specification states it, so the [limit_of $lna power max] mW limit does not\
apply to the other corners.

[current_table $corners $data]"

    lappend sections "## Specification

Worst is the row's figure at the corner or sample given under Where, and Best the other end of its range over the\
corners and samples. A row that is not met reads unmet. Stretch rows are printed but gate nothing. Run names the\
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
amplifier's four noise parameters from 0.7 to 4.2 GHz in its noise section. Beside it is the model card\
lna_CORNER_model.spice fitted at that corner, and the compiled model lna.osdi, which ngspice loads with\
pre_osdi. The noise parameters come from .noise runs at seven source impedances, fitted by least squares\
(doc/cascade.rst)."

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

    set layout [file join $root doc layout.png]
    if {![file exists $layout]} { error "$layout is missing: run \$PYTHON_EXE doc/layout_png.py" }
    set text [document $runs $corners $lna $rows $data $records [git_commit] [dict get $values_of lna]]
    write_text [file join $work datasheet.md] $text

    # Nothing reaches the output folder until every part is made
    file mkdir $out
    foreach name {s21 s11 nf compression k bypass} {
        file copy -force [file join $work datasheet_$name.png] $out
    }
    if {[file normalize [file join $out layout.png]] ne [file normalize $layout]} { file copy -force $layout $out }
    file copy -force [file join $work datasheet.md] $out
    puts "datasheet: [file join $out datasheet.md] from $runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
