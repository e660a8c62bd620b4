# Magic batch script that draws lna_core and writes build/layout/lna_core.gds

# Every net runs on met4 tracks in a channel under each row of devices. A terminal reaches
# its track by a met3 drop with a via3 at the track, and the tracks of one net in several
# channels are joined by a met3 trunk in a column at the left of the rows. Devices come from
# the kit's generators, each in its own guard ring; the rings of a row are joined by a met1
# bar along their bottom edge. With LAYOUT_BLOCKS set, each block is also written alone.

# Geometry primitives

proc rect {layer x0 y0 x1 y1} {
    global extent
    set extent [expr {max($extent, $x0, $x1)}]
    box [format %.3fum [expr {min($x0,$x1)}]] [format %.3fum [expr {min($y0,$y1)}]] \
        [format %.3fum [expr {max($x0,$x1)}]] [format %.3fum [expr {max($y0,$y1)}]]
    paint $layer
}

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc square {layer x y half} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Via stack between two metals. Centres go on the 5 nm grid first: a contact that rounds to
# less than its least size writes no cut to the GDS at all.
proc stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set level $first} {$level < $last} {incr level} {
        switch $level {
            0 { square m1 $x $y 0.16; square m2 $x $y 0.185; square via1 $x $y 0.13 }
            1 { square m2 $x $y 0.185; square m3 $x $y 0.19; square via2 $x $y 0.14 }
            2 { square m3 $x $y 0.19; square m4 $x $y 0.19; square via3 $x $y 0.16 }
        }
    }
}

# Channels and buses

# A channel holds one met4 track for each of its nets, from y0 upward, 1 um apart and 0.5 um
# wide unless told.
proc channel {name y0 nets {pitch 1.0} {width 0.5}} {
    global track reach track_width
    set track_width($name) $width
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + $index * $pitch}]
        incr index
    }
    set reach($name) {}
}

proc channel_top {name} {
    global track
    set top -1e9
    foreach key [array names track $name,*] { set top [expr {max($top, $track($key))}] }
    return [expr {$top + 0.5}]
}

# met3 from (x, y) to the net's track in a channel, which must lie above or below
proc drop {name net x y} {
    global track reach
    if {![info exists track($name,$net)]} { error "net $net has no track in channel $name" }
    set ybus $track($name,$net)
    rect m3 [expr {$x-0.15}] $y [expr {$x+0.15}] $ybus
    stack $x $ybus m3 m4
    lappend reach($name) $x
}

# Joins the tracks of each net with a met3 trunk. Each column is {x patterns}: its trunks
# stand side by side from x rightward and serve the channels whose names match a pattern.
# Then every track is painted from its leftmost column to its last drop.
proc finish_channels {columns} {
    global track reach track_width
    foreach name [array names reach] {
        set left($name) 1e9
        set right($name) -1e9
        foreach x $reach($name) { set right($name) [expr {max($right($name), $x + 1.0)}] }
    }
    foreach column $columns {
        lassign $column x0 patterns pitch
        if {$pitch eq ""} { set pitch 1.0 }
        set members {}
        foreach name [array names reach] {
            foreach pattern $patterns {
                if {[string match $pattern $name]} { lappend members $name; break }
            }
        }
        array unset levels
        foreach key [array names track] {
            lassign [split $key ,] name net
            if {$name in $members} { lappend levels($net) $track($key) }
        }
        set x $x0
        foreach net [lsort [array names levels]] {
            set ys [lsort -real $levels($net)]
            if {[llength $ys] < 2} continue
            rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
            foreach y $ys { stack $x $y m3 m4 }
            set x [expr {$x + $pitch}]
        }
        foreach name $members {
            set left($name) [expr {min($left($name), $x0 - 0.5)}]
            set right($name) [expr {max($right($name), $x + 0.5)}]
        }
    }
    foreach key [array names track] {
        set name [lindex [split $key ,] 0]
        set y $track($key)
        set half [expr {$track_width($name) / 2.0}]
        rect m4 $left($name) [expr {$y - $half}] $right($name) [expr {$y + $half}]
    }
}

# Labels a port on its first track at the left edge.
proc port_label {net left} {
    global track
    set ys {}
    foreach key [array names track *,$net] { lappend ys $track($key) }
    set y [lindex [lsort -real $ys] 0]
    box [format %.3fum [expr {$left-0.5}]] [format %.3fum [expr {$y-0.1}]] \
        [format %.3fum [expr {$left+0.5}]] [format %.3fum [expr {$y+0.1}]]
    label $net c metal4
    port make
}

# Devices

# MOS with its own guard ring, lower-left ring corner at (x, y). With an even finger count the
# source takes the outer stripes, so the drain has the smaller junction. Drain stripes join
# on a met2 strap in the upper half of the diffusion, which runs out to a drop 0.8 um left of
# the ring; source stripes on a strap in the lower half, out to 0.8 um right of the ring. The
# gate contacts join on met1 rows above and below the diffusion and meet a met3 drop at the
# centre. Returns the width used, ring and margins.
proc mos {name type w l nf x y d g s chan} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf viagb 100

    # The offsets are the generator's own geometry. It stretches the finger pitch to 0.48 um
    # when gates shorter than 0.185 um share a diffusion.
    set pitch [expr {($nf > 1 && $l < 0.185) ? 0.48 : $l + 0.29}]
    set y0 [expr {$type eq "nfet" ? 0.785 : 0.83}]
    set above [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set ring_w [expr {1.14 + $nf * $pitch}]
    set bottom [expr {$y + $y0}]
    set top [expr {$bottom + $w}]
    set centre [expr {$x + $ring_w / 2.0}]

    # drain and source straps
    set band [expr {min(1.5, $w / 2.0 - 0.2)}]
    set ydrain [expr {$top - 0.1 - $band / 2.0}]
    set ysource [expr {$bottom + 0.1 + $band / 2.0}]
    set xdrain [expr {$x - 0.8}]
    set xsource [expr {$x + $ring_w + 0.8}]
    set drain_parity [expr {$nf % 2 ? 0 : 1}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set xs [expr {$x + 0.57 + $stripe * $pitch}]
        set ys [expr {$stripe % 2 == $drain_parity ? $ydrain : $ysource}]
        stack $xs $ys m1 m2
    }
    set half [expr {max(0.185, $band / 2.0)}]
    set last_drain [expr {$nf - ($nf + $drain_parity) % 2}]
    set first_source [expr {1 - $drain_parity}]
    rect m2 $xdrain [expr {$ydrain - $half}] [expr {$x + 0.57 + $last_drain * $pitch}] [expr {$ydrain + $half}]
    rect m2 [expr {$x + 0.57 + $first_source * $pitch}] [expr {$ysource - $half}] $xsource [expr {$ysource + $half}]
    stack $xdrain $ydrain m2 m3
    stack $xsource $ysource m2 m3
    drop $chan $d $xdrain $ydrain
    drop $chan $s $xsource $ysource

    # gate rows
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set ylow [expr {$y + 0.51}]
    set yhigh [expr {$top + $above}]
    set lows {}
    set highs {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        set xg [expr {$x + 0.57 + ($finger + 0.5) * $pitch}]
        if {!$alternate || $finger % 2 == 0} { lappend lows $xg }
        if {!$alternate || $finger % 2 == 1} { lappend highs $xg }
    }
    foreach row [list [list $ylow $lows -0.045] [list $yhigh $highs 0.045]] {
        lassign $row yrow pads shift
        if {[llength $pads] == 0} continue
        set xa [expr {min([lindex $pads 0] - 0.145, $centre - 0.16)}]
        set xb [expr {max([lindex $pads end] + 0.145, $centre + 0.16)}]
        rect m1 $xa [expr {$yrow - 0.115}] $xb [expr {$yrow + 0.115}]
        stack $centre [expr {$yrow + $shift}] m1 m3
    }
    if {[llength $highs] && [llength $lows]} {
        rect m3 [expr {$centre - 0.15}] [expr {$ylow - 0.045}] [expr {$centre + 0.15}] [expr {$yhigh + 0.045}]
    }
    set ygate [expr {[llength $highs] ? $yhigh + 0.045 : $ylow - 0.045}]
    drop $chan $g $centre $ygate
    return [expr {$ring_w + 2.4}]
}

# Guard-ring bar along the bottom of a row, and its drop to the channel below
proc row_body {chan net x0 x1 y} {
    rect m1 [expr {$x0 - 0.16}] [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
    stack $x0 $y m1 m3
    drop $chan $net $x0 $y
}

# Poly resistor standing upright with its guard ring, lower-left ring corner at (x, y). r0 at
# the foot drops straight down; r1 at the head steps 0.8 um right on met2 and drops beside
# the body. Returns the width used and the y of the ring's top.
proc res {name kind w l x y r0 r1 chan} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$kind eq "generic"} {
        magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l viagb 100
        set foot 1.6375
        set head 1.9025
    } else {
        magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name l $l viagb 100
        set foot 1.6475
        set head 1.9125
    }
    set top [expr {[lindex [box values] 3] * 0.005}]
    set yhead [expr {$top - $head}]
    set yfoot [expr {$y + $foot}]
    set xc [expr {$x + 0.565 + $w / 2.0}]
    set xside [expr {$xc + 0.8}]
    stack $xc $yfoot m1 m3
    drop $chan $r0 $xc $yfoot
    stack $xc $yhead m1 m2
    rect m2 $xc [expr {$yhead - 0.185}] $xside [expr {$yhead + 0.185}]
    stack $xside $yhead m2 m3
    drop $chan $r1 $xside $yhead
    return [list [expr {1.13 + $w + 2.0}] $top]
}

# MIM array of columns x rows equal units, lower-left at (x, y). The top plates of a column
# join on a met4 bar that rises to a bus above the array, the bottom-plate strips on a met4
# bar that falls to a bus below it. Returns {x_left x_right y_top_bus y_bottom_bus}.
proc mim {name w l columns rows x y} {
    set step_x [expr {$w + 4.0}]
    set step_y [expr {$l + 2.0}]
    set ytop [expr {$y + $rows * $step_y + 1.5}]
    set ybottom [expr {$y - 1.5}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set ux [expr {$x + $column * $step_x}]
            set uy [expr {$y + $row * $step_y}]
            box [format %.3fum $ux] [format %.3fum $uy] [format %.3fum $ux] [format %.3fum $uy]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_${column}_${row} w $w l $l
        }
        set ux [expr {$x + $column * $step_x}]
        set xt [expr {$ux + 0.395 + $w / 2.0}]
        rect m4 [expr {$xt - 1.0}] [expr {$y + 1.0}] [expr {$xt + 1.0}] [expr {$ytop + 0.4}]
        set xb [expr {$ux + $w + 1.6}]
        rect m4 [expr {$xb - 0.24}] [expr {$ybottom - 0.4}] [expr {$xb + 0.24}] [expr {$y + ($rows - 1) * $step_y + $l}]
    }
    set x_right [expr {$x + $columns * $step_x}]
    rect m4 [expr {$x - 2.0}] [expr {$ytop - 0.4}] $x_right [expr {$ytop + 0.4}]
    rect m4 [expr {$x - 2.0}] [expr {$ybottom - 0.4}] $x_right [expr {$ybottom + 0.4}]
    return [list [expr {$x - 2.0}] $x_right $ytop $ybottom]
}

# Rows

# A row of devices on one baseline. Each entry is {kind name sizes nets}; kind is nfet,
# pfet or res. Returns the row's height.
proc row {chan x y body entries} {
    set x_start $x
    set height 0
    set x [expr {$x + 1.6}]
    foreach entry $entries {
        lassign $entry kind name sizes nets
        switch $kind {
            nfet - pfet {
                lassign $sizes w l nf
                lassign $nets d g s
                set used [mos $name $kind $w $l $nf $x $y $d $g $s $chan]
                set height [expr {max($height, 2 * ($kind eq "nfet" ? 0.785 : 0.83) + $w)}]
            }
            res {
                lassign $sizes type w l
                lassign $nets r0 r1
                lassign [res $name $type $w $l $x $y $r0 $r1 $chan] used top
                set height [expr {max($height, $top - $y)}]
            }
        }
        set x [expr {$x + $used}]
    }
    row_body $chan $body $x_start $x $y
    return $height
}

# Row entries from a block's resistor table of {name {kind w l} {r0 r1}}
proc resistor_entries {prefix table} {
    set entries {}
    foreach {name sizes nets} $table {
        lappend entries [list res ${prefix}$name $sizes $nets]
    }
    return $entries
}

proc dummy {name w l} {
    return [list nfet $name [list $w $l 1] {vss vss vss}]
}

proc pdummy {name w l} {
    return [list pfet $name [list $w $l 1] {vdd vdd vdd}]
}

# The channel under a row: every net that the row drops to, plus the body net.
proc row_nets {body entries} {
    set nets [list $body]
    foreach entry $entries {
        foreach net [lindex $entry 3] {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

# Places a channel, then its row 2 um above the last track; returns the y above the row.
proc channel_row {chan x y body entries {pitch 1.0} {width 0.5}} {
    set nets [row_nets $body $entries]
    channel $chan $y $nets $pitch $width
    set base [expr {[channel_top $chan] + 2.0}]
    set height [row $chan $x $base $body $entries]
    return [expr {$base + $height + 1.5}]
}

# MIM arrays side by side over a channel; each entry is {name side columns rows top bottom}.
proc mim_row {chan x y entries {pitch 1.0} {width 0.5}} {
    set nets {}
    foreach entry $entries {
        foreach net [lrange $entry 4 5] {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    channel $chan $y $nets $pitch $width
    set base [expr {[channel_top $chan] + 4.0}]
    set top $base
    set x [expr {$x + 3.0}]
    foreach entry $entries {
        lassign $entry name side columns rows net_top net_bottom
        lassign [mim $name $side $side $columns $rows $x $base] left right ytop ybottom
        stack [expr {$left + 0.5}] $ytop m3 m4
        drop $chan $net_top [expr {$left + 0.5}] $ytop
        stack [expr {$right - 1.0}] $ybottom m3 m4
        drop $chan $net_bottom [expr {$right - 1.0}] $ybottom
        set top [expr {max($top, $ytop + 2.0)}]
        set x [expr {$right + 5.0}]
    }
    return $top
}

# Blocks

# Replicas of M1, M2 and M3 at 1:20, drawn with the distribution alone or beside their RF
# devices in the core
proc replica {which prefix} {
    # sizes and counts
    set finger_w 5
    set finger_l 0.15
    set units {m1 4 m2 2 m3 2}
    set nets [dict create \
        m1 [list ${prefix}m1d ${prefix}g1 vss] \
        m2 [list iref1 vg2 ${prefix}m2s] \
        m3 [list ${prefix}d3 ${prefix}g3 vss]]
    set sizes [list $finger_w $finger_l [dict get $units $which]]
    return [list nfet ${prefix}x${which}r $sizes [dict get $nets $which]]
}

proc bias_dist_block {x y prefix replicas} {
    set m1d ${prefix}m1d
    set g1 ${prefix}g1
    set m2s ${prefix}m2s
    set s2g ${prefix}s2g
    set p2g ${prefix}p2g
    set d3 ${prefix}d3
    set g3 ${prefix}g3

    # sizes and counts
    set finger_w 5
    set finger_l 0.15
    set m3_cascode 8
    set decoupling {24.91 2 2}
    set resistors [subst {
        xrlm {generic 3 1.65}  {$m1d $m2s}
        xrl2 {generic 1 16.5}  {$s2g $p2g}
        xrd2 {generic 1 78}    {$p2g vss}
        xrg1 {0p69 0.69 14.31} {iref1 $g1}
        xrb1 {0p69 0.69 42.39} {$g1 vss}
        xrg3 {0p69 0.69 28.35} {iref3 $g3}
        xrb3 {0p69 0.69 93.88} {$g3 vss}
        xrf1 {0p69 0.69 3.18}  {$g1 vg1}
        xrf2 {0p69 0.69 3.18}  {iref2 vg2}
        xrf3 {0p69 0.69 3.18}  {$g3 vg3}
    }]

    set unit [list $finger_w $finger_l]
    set devices [list [dummy ${prefix}xdl $finger_w $finger_l]]
    if {$replicas} {
        lappend devices [replica m1 $prefix] [replica m2 $prefix]
    }
    lappend devices [list nfet ${prefix}xm2g [concat $unit 1] [list iref2 iref2 $s2g]]
    if {$replicas} {
        lappend devices [replica m3 $prefix]
    }
    lappend devices \
        [list nfet ${prefix}xmc3 [concat $unit $m3_cascode] [list iref3 vdd $d3]] \
        [dummy ${prefix}xdr $finger_w $finger_l]
    set y [channel_row ${prefix}devices $x $y vss $devices]

    set y [channel_row ${prefix}resistors $x $y vss [resistor_entries $prefix $resistors]]

    lassign $decoupling side columns rows
    set y [mim_row ${prefix}decoupling $x $y [list \
        [list ${prefix}xc1 $side $columns $rows vg1 vss] \
        [list ${prefix}xc2 $side $columns $rows vg2 vss] \
        [list ${prefix}xc3 $side $columns $rows vg3 vss]]]
    return $y
}

# Spreads the units of several groups along a row so that each group's centroid sits near
# the middle. Each group is {name count entry}; the entry's name is suffixed per unit.
proc interleave {groups} {
    set units {}
    foreach group $groups {
        lassign $group name count entry
        for {set unit 1} {$unit <= $count} {incr unit} {
            set key [expr {($unit - 0.5) / $count}]
            lappend units [list $key [lreplace $entry 1 1 ${name}_$unit]]
        }
    }
    set entries {}
    foreach unit [lsort -real -index 0 $units] { lappend entries [lindex $unit 1] }
    return $entries
}

proc bias_block {x y prefix} {
    # sizes and counts
    set mirror {10 2 4}
    set pair {15 2 2}
    set k_copies 8
    set vgs_unit {10 4 2}
    set iref1_share 3
    set iref3_share 4
    set units {vn 2 vp 2 iref1 20 iref2 3 iref3 25 va 5}
    set source_res {1p41 1.41 7.55}
    set vgs_res {1p41 1.41 38.35}
    set vn ${prefix}vn
    set vp ${prefix}vp
    set ns ${prefix}ns
    set su ${prefix}su
    set va ${prefix}va

    # pfet mirror, one row of equal units with the outputs spread along it
    set groups {}
    foreach {net count} $units {
        set drain [expr {$net in {vn vp va} ? [set $net] : $net}]
        lappend groups [list ${prefix}xp_$net $count [list pfet x $mirror [list $drain $vp vdd]]]
    }
    set mirror_w [lindex $mirror 0]
    set mirror_l [lindex $mirror 1]
    set devices [concat \
        [list [pdummy ${prefix}xpdl $mirror_w $mirror_l]] \
        [interleave $groups] \
        [list [pdummy ${prefix}xpdr $mirror_w $mirror_l]] \
        [list [list pfet ${prefix}xsp {1 20 1} [list $su vss vdd]]]]
    set y [channel_row ${prefix}mirror $x $y vdd $devices]

    # beta multiplier pair with its K copies, and the VGS/R copies
    lassign $pair pair_w pair_l
    lassign $vgs_unit vgs_w vgs_l
    set devices [concat \
        [list [dummy ${prefix}xndl $pair_w $pair_l]] \
        [interleave [list \
            [list ${prefix}xnb [expr {$k_copies / 2}] [list nfet x $pair [list $vp $vn $ns]]] \
            [list ${prefix}xna 1 [list nfet x $pair [list $vn $vn vss]]] \
            [list ${prefix}xnc [expr {$k_copies - $k_copies / 2}] [list nfet x $pair [list $vp $vn $ns]]]]] \
        [list [dummy ${prefix}xndm $pair_w $pair_l]] \
        [list [dummy ${prefix}xnvl $vgs_w $vgs_l]] \
        [interleave [list \
            [list ${prefix}xnk $iref1_share [list nfet x $vgs_unit [list iref1 $va vss]]] \
            [list ${prefix}xnv 1 [list nfet x $vgs_unit [list $va $va vss]]] \
            [list ${prefix}xnm $iref3_share [list nfet x $vgs_unit [list iref3 $va vss]]]]] \
        [list [dummy ${prefix}xnvr $vgs_w $vgs_l]] \
        [list [list nfet ${prefix}xsn {2 0.5 1} [list $su $vn vss]]] \
        [list [list nfet ${prefix}xst {1 1 1} [list $vp $su vss]]] \
        [list [list res ${prefix}xrs $source_res [list $ns vss]]] \
        [list [list res ${prefix}xrv $vgs_res [list $va vss]]]]
    return [channel_row ${prefix}core $x $y vss $devices]
}

proc stage1_block {x y prefix core} {
    set g1 ${prefix}g1
    set g2 ${prefix}g2
    set fm ${prefix}fm
    set vb1 ${prefix}vb1

    # sizes and counts
    set channel_form {4.0 0.3}
    set finger_w 5
    set finger_l 0.15
    set m1_fingers 80
    set m2_fingers 40
    set coupling {28.87 3 3}
    set feedback_cap {28.87 3 3}
    set gate2_cap {24.91 2 2}
    set feed_cap {28.05 5 5}
    set damping {generic 52.8 1.65}
    set resistors [subst {
        xrf1 {generic 2 9.3}    {$fm $g1}
        xrsh {generic 2 8.04}   {$vb1 $fm}
        xrg1 {0p69 0.69 1.21}   {vg1 $vb1}
        xrd1 {generic 10 25.75} {vdd s1_out}
        xrg2 {0p35 0.35 1.16}   {vg2 $g2}
    }]

    set y [channel_row ${prefix}resistors $x $y vss [resistor_entries $prefix $resistors] {*}$channel_form]

    # M1 and M2 with their replicas, the damping resistor between them in the core
    set unit [list $finger_w $finger_l]
    set devices [list [dummy ${prefix}xd1l $finger_w $finger_l]]
    if {$core} {
        lappend devices [replica m1 d_]
    }
    lappend devices \
        [list nfet ${prefix}xm1 [concat $unit $m1_fingers] [list lm_a $g1 vss]] \
        [dummy ${prefix}xd1r $finger_w $finger_l]
    if {$core} {
        lappend devices [list res xrdamp $damping {lm_a lm_b}]
    }
    lappend devices \
        [dummy ${prefix}xd2l $finger_w $finger_l] \
        [list nfet ${prefix}xm2 [concat $unit $m2_fingers] [list s1_out $g2 lm_b]]
    if {$core} {
        lappend devices [replica m2 d_]
    }
    lappend devices [dummy ${prefix}xd2r $finger_w $finger_l]
    set y [channel_row ${prefix}devices $x $y vss $devices {*}$channel_form]

    set arrays {}
    foreach {name sizes top bottom} [list \
            xcin $coupling $g1 rfin \
            xcg2 $gate2_cap $g2 vss \
            xcf1 $feedback_cap s1_out $fm \
            xcb1 $feed_cap $vb1 vss] {
        lappend arrays [concat ${prefix}$name $sizes $top $bottom]
    }
    return [mim_row ${prefix}caps $x $y $arrays {*}$channel_form]
}

proc stage2_block {x y prefix core} {
    set gate ${prefix}gate
    set g3 ${prefix}g3
    set drain ${prefix}drain
    set fba ${prefix}fba
    set fbb ${prefix}fbb

    # sizes and counts
    set channel_form {4.0 0.3}
    set finger_w 5
    set finger_l 0.15
    set m3_fingers 40
    set coupling {20.87 3 3}
    set feedback_cap {24.25 5 5}
    set output_cap {28.87 3 3}
    set resistors [subst {
        xrg   {0p69 0.69 5.14} {vg3 $gate}
        xrs   {generic 10 3}   {$gate $g3}
        xrf2b {generic 2 24}   {$fbb $gate}
        xrf2a {generic 2 24}   {$drain $fba}
        xrd2  {generic 10 20}  {vdd $drain}
    }]

    set y [channel_row ${prefix}resistors $x $y vss [resistor_entries $prefix $resistors] {*}$channel_form]

    set unit [list $finger_w $finger_l]
    set devices [list [dummy ${prefix}xd3l $finger_w $finger_l]]
    lappend devices [list nfet ${prefix}xm3 [concat $unit $m3_fingers] [list $drain $g3 vss]]
    if {$core} {
        lappend devices [replica m3 d_]
    }
    lappend devices [dummy ${prefix}xd3r $finger_w $finger_l]
    set y [channel_row ${prefix}devices $x $y vss $devices {*}$channel_form]

    set arrays {}
    foreach {name sizes top bottom} [list \
            xcc $coupling $gate s2_in \
            xcf2 $feedback_cap $fba $fbb \
            xcout $output_cap $drain rfout] {
        lappend arrays [concat ${prefix}$name $sizes $top $bottom]
    }
    return [mim_row ${prefix}caps $x $y $arrays {*}$channel_form]
}

# p+ tap strip tied to vss, dropped to the channel below
proc substrate_tie {chan x0 x1 y} {
    rect psd $x0 $y $x1 [expr {$y + 1.0}]
    rect psc [expr {$x0 + 0.3}] [expr {$y + 0.25}] [expr {$x1 - 0.3}] [expr {$y + 0.42}]
    rect li [expr {$x0 + 0.2}] [expr {$y + 0.17}] [expr {$x1 - 0.2}] [expr {$y + 0.83}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y + 0.58}] [expr {$x1 - 0.3}] [expr {$y + 0.75}]
    rect m1 [expr {$x0 + 0.2}] [expr {$y + 0.5}] [expr {$x1 - 0.2}] [expr {$y + 0.83}]
    stack [expr {$x0 + 0.5}] [expr {$y + 0.665}] m1 m3
    drop $chan vss [expr {$x0 + 0.5}] [expr {$y + 0.665}]
}

# met5 pad over a track, for the inductor ports
proc top_pad {chan net x} {
    global track reach
    set y $track($chan,$net)
    square m4 $x $y 0.8
    square m5 $x $y 1.5
    square via4 $x $y 0.59
    lappend reach($chan) $x
    box [format %.3fum [expr {$x - 1.0}]] [format %.3fum [expr {$y - 1.0}]] \
        [format %.3fum [expr {$x + 1.0}]] [format %.3fum [expr {$y + 1.0}]]
    label $net c metal5
    port make
}

proc label_track {chan net x} {
    global track
    set y $track($chan,$net)
    box [format %.3fum [expr {$x - 0.25}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.25}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c metal4
    port make
}

# The core: bias and distribution at the bottom, the tie and a shared channel above them,
# then stage 1 from the input edge and stage 2 toward the output edge. Stage 1's channels
# and the bias side share the trunks at the left edge; stage 2 has its own between the
# stages, which reach down to the shared channel.
proc core_cell {} {
    global extent track
    new_cell lna_core
    set trunks_left 0.5
    set x 60.0
    set y [bias_block $x 0 b_]
    set y [bias_dist_block $x $y d_ 0]
    set bias_right $extent
    channel shared $y {vdd vss vg1 vg2 vg3 iref1 d_m1d d_g1 d_m2s d_d3 d_g3}
    set y [expr {[channel_top shared] + 2.0}]
    substrate_tie shared $x $bias_right $y
    set y [expr {$y + 4.0}]

    set extent 0
    set column1 [expr {$x - 10.0}]
    set x1 [expr {$column1 + 40.0}]
    set s1_top [stage1_block $x1 $y s1_ 1]
    set column2 [expr {$extent + 4.0}]
    set x2 [expr {$column2 + 40.0}]
    set s2_top [stage2_block $x2 $y s2_ 1]
    set right $extent

    channel s1_ports [expr {$s1_top + 2.0}] {lm_a lm_b} 4.0
    top_pad s1_ports lm_a [expr {$x1 + 40.0}]
    top_pad s1_ports lm_b [expr {$x1 + 60.0}]

    finish_channels [list \
        [list $trunks_left {b_* d_* shared}] \
        [list $column1 {s1_* shared} 2.0] \
        [list $column2 {s2_* shared} 2.0]]

    foreach net {vdd vss} {
        port_label $net $trunks_left
    }
    set y $track(s1_caps,rfin)
    rect m4 0.0 [expr {$y - 0.15}] $column1 [expr {$y + 0.15}]
    label_track s1_caps rfin 0.5
    label_track s1_caps s1_out [expr {$column1 - 0.25}]
    label_track s2_caps s2_in [expr {$column2 + 1.0}]
    label_track s2_caps rfout [expr {$right - 2.5}]
}


proc new_cell {name} {
    global track reach extent track_width
    array unset track
    array unset reach
    array unset track_width
    set extent 0
    load $name
}

# A block alone as a cell of its own, its ports on met4 at the left edge
proc block_cell {name ports body} {
    new_cell $name
    {*}$body
    finish_channels {{0.5 *}}
    foreach port $ports { port_label $port 0.5 }
}

if {[info exists procs_only]} return

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

# each block alone as well, for block-level checks
if {[info exists env(LAYOUT_BLOCKS)]} {
    set x 40.0
    foreach {cell ports body} [list \
            lna_bias {iref1 iref2 iref3 vdd vss} [list bias_block $x 0 b_] \
            lna_bias_dist {iref1 iref2 iref3 vg1 vg2 vg3 vdd vss} [list bias_dist_block $x 0 d_ 1] \
            lna_stage1 {rfin s1_out lm_a lm_b vg1 vg2 vdd vss} [list stage1_block $x 0 s1_ 0] \
            lna_stage2 {s2_in rfout vg3 vdd vss} [list stage2_block $x 0 s2_ 0]] {
        block_cell $cell $ports $body
        gds write $cell.gds
    }
}

core_cell
gds write lna_core.gds
quit -noprompt
