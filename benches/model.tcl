# Model bench: the extracted core's own runs in both modes, the fit, an OpenVAF build and the model alone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure model_library.tcl]
source [file join $root measure noise.tcl]
source [file join $root benches ngspice.tcl]

set tone 2.4e9

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc run_ngspice {folder deck} {
    if {[catch {ngspice::run $folder $deck} message]} { fail $message }
}

# S21 in dB over a run's sweep, as {freq db} pairs
proc s21_curve {folder {prefix ""}} {
    set curve {}
    foreach point [modelfit::read_twoport $folder $prefix] {
        lappend curve [list [lindex $point 0] [modelfit::db [modelfit::s21 {*}[lrange $point 1 end]]]]
    }
    return $curve
}

# Greatest difference of two S21 curves from 0.7 to 4.2 GHz
proc band_error {transistor_curve model_curve} {
    set worst 0.0
    foreach pair $transistor_curve model $model_curve {
        lassign $pair freq value
        if {$freq != [lindex $model 0]} { error "the model's sweep differs from the transistors' at $freq Hz" }
        if {$freq >= 0.7e9 - 1.0 && $freq <= 4.2e9 + 1.0} {
            set worst [expr {max($worst, abs([lindex $model 1] - $value))}]
        }
    }
    return $worst
}

# .noise alone at 50 ohm, without the gate-resistance term that the noise bench adds
proc nf_at {folder file freq} {
    noise::db [noise::factor [table::at [table::read_wrdata [file join $folder $file]] $freq] 50.0]
}

# Copies a deck from benches/ into a run folder with lines added below its title
proc write_deck {template folder lines} {
    global root
    set channel [open [file join $root benches $template] r]
    set text [split [string trimright [read $channel]] \n]
    close $channel
    set channel [open [file join $folder $template] w]
    puts $channel [join [list [lindex $text 0] {*}$lines {*}[lrange $text 1 end]] \n]
    close $channel
}

if {[catch {ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}} message]} { fail $message }
set folder $env(SIGNOFF_DIR)
set core_folder [file join $folder core]
set model_folder [file join $folder model]
file mkdir $core_folder $model_folder

# transistor runs
write_deck model_core.sp $core_folder [ngspice::core_includes]
run_ngspice $core_folder model_core.sp
write_deck model_bypass_core.sp $core_folder \
    [list {*}[ngspice::core_includes false] ".include [file join $root benches bypass.inc]"]
run_ngspice $core_folder model_bypass_core.sp

# fit
if {[catch {exec tclsh [file join $root measure write_model_card.tcl] $core_folder [file join $model_folder lna_model.spice] 2>@1} message]} {
    fail "fit: $message"
}

# model alone
if {[catch {exec openvaf [file join $root model lna.va] -o [file join $model_folder lna.osdi] 2>@1} message]} {
    fail "openvaf: $message"
}
file copy -force [file join $root benches model_alone.sp] $model_folder
run_ngspice $model_folder model_alone.sp
write_deck model_bypass_alone.sp $model_folder [list ".temp $env(SIGNOFF_TEMP)"]
run_ngspice $model_folder model_bypass_alone.sp

# figures
if {[catch {
    set s21_transistor_curve [s21_curve $core_folder]
    set s21_model_curve [s21_curve $model_folder]
    set s21_transistor [table::at $s21_transistor_curve $tone]
    set s21_model [table::at $s21_model_curve $tone]
    set band_error [band_error $s21_transistor_curve $s21_model_curve]

    set ip1db_transistor [compression::ip1db [table::read_wrdata [file join $core_folder steps.txt]]]
    set ip1db_model [compression::ip1db [table::read_wrdata [file join $model_folder steps.txt]]]
    set nf_transistor [nf_at $core_folder noise_r50.txt $tone]
    set nf_model [nf_at $model_folder noise_r50.txt $tone]
    set nf_transistor_top [nf_at $core_folder noise_r50.txt 4.2e9]
    set nf_model_top [nf_at $model_folder noise_r50.txt 4.2e9]

    set bypass_transistor_curve [s21_curve $core_folder bypass_]
    set bypass_model_curve [s21_curve $model_folder bypass_]
    set bypass_transistor [table::at $bypass_transistor_curve $tone]
    set bypass_model [table::at $bypass_model_curve $tone]
    set bypass_band_error [band_error $bypass_transistor_curve $bypass_model_curve]
    set bypass_nf_transistor [nf_at $core_folder bypass_noise.txt $tone]
    set bypass_nf_model [nf_at $model_folder bypass_noise.txt $tone]

    set intercept [modelfit::intercept $model_folder]
} message]} {
    fail $message
}

puts [format "s21_transistor_db = %.4f" $s21_transistor]
puts [format "s21_model_db = %.4f" $s21_model]
puts [format "s21_error_db = %.4f" [expr {abs($s21_model - $s21_transistor)}]]
puts [format "s21_band_error_db = %.4f" $band_error]
puts [format "ip1db_transistor_dbm = %.3f" $ip1db_transistor]
puts [format "ip1db_model_dbm = %.3f" $ip1db_model]
puts [format "nf_transistor_db = %.4f" $nf_transistor]
puts [format "nf_model_db = %.4f" $nf_model]
puts [format "nf_transistor_4g2_db = %.4f" $nf_transistor_top]
puts [format "nf_model_4g2_db = %.4f" $nf_model_top]
puts [modelfit::intercept_figures $intercept]
puts [format "bypass_s21_transistor_db = %.4f" $bypass_transistor]
puts [format "bypass_s21_model_db = %.4f" $bypass_model]
puts [format "bypass_model_error_db = %.4f" [expr {abs($bypass_model - $bypass_transistor)}]]
puts [format "bypass_band_error_db = %.4f" $bypass_band_error]
puts [format "bypass_nf_transistor_db = %.4f" $bypass_nf_transistor]
puts [format "bypass_nf_model_db = %.4f" $bypass_nf_model]
