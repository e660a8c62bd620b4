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
} -returnCodes error -match glob -result {*half_en.sp drives en at 0.9 V, which is not a logic level}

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
        [datasheet::row_source cascade.nf_error_db {} 1]
} -result {extracted model model schematic extracted}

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
} -result {{| Mode | en | mute | byp | byp_n | Operation |} |---|---|---|---|---|---| {| high gain | 1 | 0 | 0 | 1 | amplifier running |} {| bypass | 0 | 1 | 1 | 0 | amplifier powered down |}}

cleanupTests
