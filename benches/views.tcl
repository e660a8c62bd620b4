# Touchstone view of the amplifier at one corner: S-parameters and its own noise parameters

source [file join [file dirname [file normalize [info script]]] twoport_noise.tcl]

proc main {} {
    global env twoport::sources
    twoport::environment
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set noise_sweep "lin 36 0.7e9 4.2e9"

    set deck [twoport::deck_head "LNA on the extracted core: S-parameters and .noise at the fit's sources"]
    append deck "

* S-parameters
V1 sp_in 0 dc 0 ac 1 portnum 1 z0 50
V2 sp_out 0 dc 0 ac 0 portnum 2 z0 50
Xsp sp_in sp_out vdd 0 en mute byp byp_n lna

* .noise from the source set, noiseless load
[twoport::source_lines amp n_in]
Xn n_in n_out vdd 0 en mute byp byp_n lna
Rnload n_out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
sp lin 200 0.1e9 20e9
let Rbase = 50
wrs2p lna_s.s2p

[twoport::noise_runs amp n_out $noise_sweep 0]
.endc
.end
"
    set seconds [twoport::simulate $folder views $deck]

    set sdata [touchstone::read_s2p [file join $folder lna_s.s2p]]
    set fits [cascade::fit_runs [twoport::read_runs $folder amp] $sources]
    set z0 [dict get $sdata z0]
    set rows {}
    set worst_condition 0.0
    foreach pair $fits {
        lassign $pair freq parameters
        lappend rows [touchstone::noise_row_from [expr {$freq / 1e9}] $parameters $z0]
        set worst_condition [expr {max($worst_condition, [dict get $parameters condition])}]
    }

    set path [file join $folder lna_$corner.s2p]
    set comment "lna at $corner ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C), extracted core lna_core\n"
    append comment "noise parameters fitted from .noise at [llength $sources] source impedances, small-signal estimates"
    touchstone::write_s2p $path $z0 [dict get $sdata freq_ghz] [dict get $sdata s] $rows $comment

    # read back what was written
    set check [touchstone::read_s2p $path]
    if {[llength [dict get $check noise]] != [llength $rows] || [llength [dict get $check s]] != 200} {
        error "$path does not read back whole"
    }

    set nfmin {}
    foreach row $rows { lappend nfmin [lindex $row 1] }
    puts [format "nfmin_max_db = %.4f" [tcl::mathfunc::max {*}$nfmin]]
    puts [format "nfmin_2g_db = %.4f" [twoport::at [lmap row $rows {expr {[lindex $row 0] * 1e9}}] $nfmin 2.0e9]]
    puts [format "nfmin_4g2_db = %.4f" [lindex $nfmin end]]
    puts [format "fit_condition_max = %.2f" $worst_condition]
    puts stderr [format "ngspice took %.1f s" $seconds]
}

if {[catch main message]} {
    puts stderr "views: $message"
    exit 1
}
