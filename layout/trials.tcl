# One-device cells for the extraction trials, written to build/layout/trials
set procs_only 1
source layout/lna_core.tcl

proc label_at {net x y layer} {
    box [format %.3fum [expr {$x - 0.2}]] [format %.3fum [expr {$y - 0.2}]] \
        [format %.3fum [expr {$x + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
    label $net c $layer
    port make
}

file mkdir build/layout/trials
cd build/layout/trials
file delete {*}[glob -nocomplain *.mag]

foreach {cell kind w l nf} {
    trial_nfet nfet 5 0.15 4
    trial_pfet pfet 10 2 4
} {
    block_cell $cell {d g s b} [list channel_row low 10 0 b [list [list $kind x1 [list $w $l $nf] {d g s}]]]
}

foreach {cell type w l} {
    trial_r0p35 0p35 0.35 1.16
    trial_r0p69 0p69 0.69 14.31
    trial_r1p41 1p41 1.41 7.55
    trial_rgen generic 2 9.3
} {
    block_cell $cell {r0 r1 b} [list channel_row low 10 0 b [list [list res x1 [list $type $w $l] {r0 r1}]]]
}

new_cell trial_mim
lassign [mim x1 24.91 24.91 1 1 4 4] left right ytop ybottom
label_at c0 [expr {$left + 0.5}] $ytop metal4
label_at c1 [expr {$left + 0.5}] $ybottom metal4

foreach cell {trial_nfet trial_pfet trial_r0p35 trial_r0p69 trial_r1p41 trial_rgen trial_mim} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
