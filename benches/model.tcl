# Model bench: the extracted core's own runs, the fit, an OpenVAF build and the model alone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure modelfit.tcl]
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
proc s21_curve {folder} {
    set points [modelfit::twoport [modelfit::read_sweep [file join $folder forward.txt]] \
        [modelfit::read_sweep [file join $folder reverse.txt]]]
    set curve {}
    foreach point $points {
        lappend curve [list [lindex $point 0] [modelfit::db [modelfit::s21 {*}[lrange $point 1 end]]]]
    }
    return $curve
}

# .noise alone at 50 ohm, without the gate-resistance term that the noise bench adds
proc nf_at {folder freq} {
    noise::db [noise::factor [table::at [table::read_wrdata [file join $folder noise_r50.txt]] $freq] 50.0]
}

if {[catch {ngspice::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}} message]} { fail $message }
set folder $env(SIGNOFF_DIR)
set core_folder [file join $folder core]
set model_folder [file join $folder model]
file mkdir $core_folder $model_folder

# transistor runs
set channel [open [file join $root benches model_core.sp] r]
set template [split [string trimright [read $channel]] \n]
close $channel
set channel [open [file join $core_folder core.sp] w]
puts $channel [join [list [lindex $template 0] {*}[ngspice::core_includes] {*}[lrange $template 1 end]] \n]
close $channel
run_ngspice $core_folder core.sp

# fit
if {[catch {exec tclsh [file join $root measure fitmodel.tcl] $core_folder [file join $model_folder lna_model.spice] 2>@1} message]} {
    fail "fit: $message"
}

# model alone
if {[catch {exec openvaf [file join $root model lna.va] -o [file join $model_folder lna.osdi] 2>@1} message]} {
    fail "openvaf: $message"
}
file copy -force [file join $root benches model_alone.sp] $model_folder
run_ngspice $model_folder model_alone.sp

# figures
if {[catch {
    set s21_transistor_curve [s21_curve $core_folder]
    set s21_model_curve [s21_curve $model_folder]
    set s21_transistor [table::at $s21_transistor_curve $tone]
    set s21_model [table::at $s21_model_curve $tone]
    set band_error 0.0
    foreach pair $s21_transistor_curve model $s21_model_curve {
        lassign $pair freq value
        if {$freq != [lindex $model 0]} { error "the model's sweep differs from the transistors' at $freq Hz" }
        if {$freq >= 0.7e9 - 1.0 && $freq <= 4.2e9 + 1.0} {
            set band_error [expr {max($band_error, abs([lindex $model 1] - $value))}]
        }
    }

    set ip1db_transistor [compression::ip1db [table::read_wrdata [file join $core_folder steps.txt]]]
    set ip1db_model [compression::ip1db [table::read_wrdata [file join $model_folder steps.txt]]]
    set nf_transistor [nf_at $core_folder $tone]
    set nf_model [nf_at $model_folder $tone]
    set nf_transistor_top [nf_at $core_folder 4.2e9]
    set nf_model_top [nf_at $model_folder 4.2e9]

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
