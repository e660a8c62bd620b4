# Magic batch script that draws lna_core and writes build/layout/lna_core.gds

# Bias and supply nets run on met4 tracks in a channel under each row of devices. A terminal
# reaches its track by a met3 drop, and the tracks of one net in several channels are joined
# by a met3 trunk in a column at the left of the rows. The RF nets stay off the channels:
# their blocks wire them point to point, on met3 stubs between stacked devices and on met4
# and met5 above. Devices come from the kit's generators, each in its own guard ring. With
# LAYOUT_BLOCKS set, the two bias blocks are also written alone.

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
    set levels {m1 m2 m3 m4 m5}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set level $first} {$level < $last} {incr level} {
        switch $level {
            0 { square m1 $x $y 0.16; square m2 $x $y 0.185; square via1 $x $y 0.13 }
            1 { square m2 $x $y 0.185; square m3 $x $y 0.19; square via2 $x $y 0.14 }
            2 { square m3 $x $y 0.19; square m4 $x $y 0.19; square via3 $x $y 0.16 }
            3 { square m4 $x $y 0.6; square m5 $x $y 1.05; square via4 $x $y 0.59 }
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

# A lone via landing on met3 is below the least met3 area, so it gets a taller pad.
proc landing {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}]
}

# met3 from (x, y) to the net's track in a channel, which must lie above or below
# Nets listed in direct get no drop, and neither does anything with no channel named: the
# block wires those itself.
proc drop {name net x y} {
    global track reach direct
    if {$name eq "" || $net in $direct} {
        landing $x $y
        return
    }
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
# centre. Returns the width used, ring and margins. In options, strap sets the width of both
# straps, and any other key goes to the generator.
proc mos {name type w l nf x y d g s chan {options {}}} {
    set band [expr {min(1.5, $w / 2.0 - 0.2)}]
    if {[dict exists $options strap]} {
        set band [dict get $options strap]
        dict unset options strap
    }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf viagb 100 {*}$options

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
    set ydrain [expr {$top - 0.1 - $band / 2.0}]
    set ysource [expr {$bottom + 0.1 + $band / 2.0}]
    if {$nf == 1 && $w < 1.0} {
        # A narrow single finger has both pads at mid-height, clear of the gate rows.
        set ydrain [expr {($top + $bottom) / 2.0}]
        set ysource $ydrain
    }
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
    global pin geometry
    set pin($name,d) [list $xdrain $ydrain]
    set pin($name,s) [list $xsource $ysource]
    set geometry($name) [dict create x $x y $y width $ring_w height [expr {$w + 2 * $y0}] \
        centre $centre pitch $pitch nf $nf ydrain $ydrain ysource $ysource \
        ylow [expr {$y + 0.51}] yhigh [expr {$top + $above}]]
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
    set pin($name,g) [list $centre $ygate]
    set pin($name,glow) [list $centre [expr {$ylow - 0.045}]]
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
    global pin geometry
    set pin($name,r0) [list $xc $yfoot]
    set pin($name,r1) [list $xside $yhead]
    set geometry($name) [dict create x $x y $y width [expr {1.13 + $w}] top $top xc $xc]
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
# bar that falls to a bus below it; flipped, the top plates go down and the bottoms up.
# Returns {x_left x_right y_top_plate_bus y_bottom_plate_bus}.
proc mim {name w l columns rows x y {flip 0}} {
    set step_x [expr {$w + 4.0}]
    set step_y [expr {$l + 2.0}]
    set yabove [expr {$y + $rows * $step_y + 1.5}]
    set ybelow [expr {$y - 1.5}]
    set last_top [expr {$y + ($rows - 1) * $step_y + $l}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set ux [expr {$x + $column * $step_x}]
            set uy [expr {$y + $row * $step_y}]
            box [format %.3fum $ux] [format %.3fum $uy] [format %.3fum $ux] [format %.3fum $uy]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_${column}_${row} w $w l $l
        }
        set ux [expr {$x + $column * $step_x}]
        set xt [expr {$ux + 0.395 + $w / 2.0}]
        set xb [expr {$ux + $w + 1.6}]
        if {$flip} {
            rect m4 [expr {$xt - 1.0}] [expr {$ybelow - 0.4}] [expr {$xt + 1.0}] [expr {$last_top - 1.0}]
            rect m4 [expr {$xb - 0.24}] [expr {$y + 0.06}] [expr {$xb + 0.24}] [expr {$yabove + 0.4}]
        } else {
            rect m4 [expr {$xt - 1.0}] [expr {$y + 1.0}] [expr {$xt + 1.0}] [expr {$yabove + 0.4}]
            rect m4 [expr {$xb - 0.24}] [expr {$ybelow - 0.4}] [expr {$xb + 0.24}] $last_top
        }
    }
    set x_right [expr {$x + $columns * $step_x}]
    rect m4 [expr {$x - 2.0}] [expr {$yabove - 0.4}] $x_right [expr {$yabove + 0.4}]
    rect m4 [expr {$x - 2.0}] [expr {$ybelow - 0.4}] $x_right [expr {$ybelow + 0.4}]
    if {$flip} {
        return [list [expr {$x - 2.0}] $x_right $ybelow $yabove]
    }
    return [list [expr {$x - 2.0}] $x_right $yabove $ybelow]
}

# Rows

# A row of devices on one baseline. Each entry is {kind name sizes nets options}; kind is
# nfet, pfet, res, or space with its width as sizes, and options go to mos. Returns the row's
# height.
proc row {chan x y body entries} {
    set x_start $x
    set height 0
    set x [expr {$x + 1.6}]
    foreach entry $entries {
        lassign $entry kind name sizes nets options
        switch $kind {
            nfet - pfet {
                lassign $sizes w l nf
                lassign $nets d g s
                set used [mos $name $kind $w $l $nf $x $y $d $g $s $chan $options]
                set height [expr {max($height, 2 * ($kind eq "nfet" ? 0.785 : 0.83) + $w)}]
            }
            res {
                lassign $sizes type w l
                lassign $nets r0 r1
                lassign [res $name $type $w $l $x $y $r0 $r1 $chan] used top
                set height [expr {max($height, $top - $y)}]
            }
            space {
                set used $sizes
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
    global direct
    set nets [list $body]
    foreach entry $entries {
        foreach net [lindex $entry 3] {
            if {[lsearch $nets $net] < 0 && $net ni $direct} { lappend nets $net }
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

# Point-to-point wiring

proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        set x0 [on_grid $x0]
        set y0 [on_grid $y0]
        set x1 [on_grid $x1]
        set y1 [on_grid $y1]
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

proc at {key} {
    global pin
    return $pin($key)
}

proc port_at {net layer x y half} {
    box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
    label $net c $layer
    port make
}

# Stripe positions along a device for extra strap taps: stripes of one parity, every step-th
# one, kept 1.2 um clear of the gate's centre column and of any x in avoid.
proc strap_taps {device parity step {avoid {}}} {
    global geometry
    set g $geometry($device)
    set xs {}
    for {set stripe [expr {$parity + $step / 4 * 2}]} {$stripe < [dict get $g nf]} {incr stripe $step} {
        set x [expr {[dict get $g x] + 0.57 + $stripe * [dict get $g pitch]}]
        set clear 1
        foreach other [concat [dict get $g centre] $avoid] {
            if {abs($x - $other) < 1.2} { set clear 0 }
        }
        if {$clear} { lappend xs $x }
    }
    return $xs
}

# li across the gap between two guard rings, inside both ring strips
proc ring_bridge {x0 y0 x1 y1} {
    rect li $x0 $y0 $x1 $y1
}

# Blocks

# Series chain of equal resistors as resistor-table entries, from the first node to the last
proc chain {name sizes nodes} {
    set table {}
    for {set index 0} {$index + 1 < [llength $nodes]} {incr index} {
        lappend table ${name}_[expr {$index + 1}] $sizes [lrange $nodes $index [expr {$index + 1}]]
    }
    return $table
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
    set units {vn 2 vp 2 iref2 3 iref3 3 va 3}
    set source_res {1p41 1.41 7.6}
    set vgs_res {0p35 0.35 13.3}
    set vn ${prefix}vn
    set vp ${prefix}vp
    set ns ${prefix}ns
    set su ${prefix}su
    set va ${prefix}va
    set en_n ${prefix}en_n
    set en_on ${prefix}en_on
    set switch_2 {2 0.15 1}
    set switch_1 {1 0.15 1}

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
        [list [list pfet ${prefix}xsp {1 20 1} [list $su $en_n vdd]]] \
        [list [list pfet ${prefix}xip $switch_2 [list $en_n en vdd]]] \
        [list [list pfet ${prefix}xip2 $switch_2 [list $en_on $en_n vdd]]] \
        [list [list pfet ${prefix}xoffp $switch_2 [list $vp $en_on vdd]]]]
    set y [channel_row ${prefix}mirror $x $y vdd $devices]

    # beta multiplier pair with its K copies, and the VGS/R pair
    lassign $pair pair_w pair_l
    lassign $vgs_unit vgs_w vgs_l
    set devices [concat \
        [list [dummy ${prefix}xndl $pair_w $pair_l]] \
        [interleave [list \
            [list ${prefix}xnb [expr {$k_copies / 2}] [list nfet x $pair [list $vp $vn $ns]]] \
            [list ${prefix}xna 1 [list nfet x $pair [list $vn $vn vss]]] \
            [list ${prefix}xnc [expr {$k_copies - $k_copies / 2}] [list nfet x $pair [list $vp $vn $ns]]]]] \
        [list [dummy ${prefix}xndm $pair_w $pair_l]] \
        [list [list nfet ${prefix}xin $switch_1 [list $en_n en vss]]] \
        [list [list nfet ${prefix}xin2 $switch_1 [list $en_on $en_n vss]]] \
        [list [list nfet ${prefix}xoffn $switch_2 [list $vn $en_n vss]]] \
        [list [list nfet ${prefix}xoffs $switch_1 [list $su $en_n vss]]] \
        [list [dummy ${prefix}xnvl $vgs_w $vgs_l]] \
        [list [list nfet ${prefix}xnv $vgs_unit [list $va $va vss]]] \
        [list [list nfet ${prefix}xnm $vgs_unit [list iref3 $va vss]]] \
        [list [dummy ${prefix}xnvr $vgs_w $vgs_l]] \
        [list [list nfet ${prefix}xsn {2 0.5 1} [list $su $vn vss]]] \
        [list [list nfet ${prefix}xst {1 1 1} [list $vp $su vss]]] \
        [list [list res ${prefix}xrs $source_res [list $ns vss]]] \
        [list [list res ${prefix}xrv $vgs_res [list $va vss]]]]
    return [channel_row ${prefix}core $x $y vss $devices]
}

proc bias_dist_block {x y prefix} {
    foreach net {s2g d3 g3 t3 u3 q3 s3 p3 off top3 top_l3 en_n} {
        set $net ${prefix}$net
    }

    # sizes and counts
    set unit {5 0.15}
    set replica {5 0.15 2}
    set long_unit {10 4 2}
    set pair {5 1 2}
    set mirror {10 2 4}
    set drop_units 4
    set sense_units 2
    set tail_units 4
    set decoupling {30 3 1}
    set compensation {30 2 1}
    set switch_2 {2 0.15 1}
    set switch_1 {1 0.15 1}
    set resistors [concat \
        [list ${prefix}xrl2 {0p69 0.69 10.3} [list $s2g vss]] \
        [chain ${prefix}xrr3 {generic 2 15.6} [list $top3 ${prefix}rr3_1 ${prefix}rr3_2 ${prefix}rr3_3 $t3 $d3]] \
        [chain ${prefix}xrq3 {0p69 0.69 13.0} [list $top3 ${prefix}rq3_1 ${prefix}rq3_2 ${prefix}rq3_3 $u3 $q3]] \
        [chain ${prefix}xrz {0p35 0.35 50} [list vdd ${prefix}rz_1 ${prefix}rz_2 $off]] \
        [list ${prefix}xfeed2 {0p69 0.69 3.28} {iref2 vg2}] \
        [list ${prefix}xfeed3 {0p69 0.69 3.28} [list $g3 vg3]]]

    # cascode gate, M3's replica, the off-state devices, the power-down pull-downs and the
    # inverter
    set devices [list \
        [dummy ${prefix}xdl {*}$unit] \
        [list nfet ${prefix}xm2g [concat $unit 1] [list iref2 iref2 $s2g]] \
        [list nfet ${prefix}xm3r $replica [list $d3 $g3 vss]] \
        [list nfet ${prefix}xpd3 [concat $unit 1] [list $g3 $off vss]] \
        [list nfet ${prefix}xz {1 1 1} [list $off iref2 vss]] \
        [dummy ${prefix}xdr {*}$unit] \
        [list nfet ${prefix}xpt3 $switch_1 [list $top3 $en_n vss]] \
        [list nfet ${prefix}xpl3 $switch_1 [list $top_l3 $en_n vss]] \
        [list nfet ${prefix}xpp3 $switch_1 [list $p3 $en_n vss]] \
        [list nfet ${prefix}xin $switch_1 [list $en_n en vss]]]
    set y [channel_row ${prefix}devices $x $y vss $devices]

    # drop reference, tail and the loop amplifier's pair
    lassign $long_unit long_w long_l
    set devices [list [dummy ${prefix}xndl $long_w $long_l]]
    foreach {name count nets} [list \
            xnd3 $drop_units [list iref3 iref3 vss] \
            xns3 $sense_units [list $q3 iref3 vss] \
            xnt3 $tail_units [list $s3 iref3 vss]] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend devices [list nfet ${prefix}${name}_$index $long_unit $nets]
        }
    }
    lappend devices \
        [dummy ${prefix}xndr $long_w $long_l] \
        [list nfet ${prefix}xa3_t $pair [list $p3 $t3 $s3]] \
        [list nfet ${prefix}xa3_u $pair [list $g3 $u3 $s3]]
    set y [channel_row ${prefix}long $x $y vss $devices]

    # the loop amplifier's pfet mirror, its supply switch, the strings' header and the
    # inverter
    lassign $mirror mirror_w mirror_l
    set devices [list \
        [pdummy ${prefix}xpdl $mirror_w $mirror_l] \
        [list pfet ${prefix}xl3_d $mirror [list $p3 $p3 $top_l3]] \
        [list pfet ${prefix}xl3_o $mirror [list $g3 $p3 $top_l3]] \
        [pdummy ${prefix}xpdr $mirror_w $mirror_l] \
        [list pfet ${prefix}xl3_s {5 0.15 2} [list $top_l3 $en_n vdd]] \
        [list pfet ${prefix}xh3 {15 0.15 1} [list $top3 $en_n vdd]] \
        [list pfet ${prefix}xip $switch_2 [list $en_n en vdd]]]
    set y [channel_row ${prefix}mirror $x $y vdd $devices]

    set y [channel_row ${prefix}resistors $x $y vss [resistor_entries "" $resistors]]

    set arrays {}
    foreach {name sizes top bottom} [list \
            xcp3 $compensation $g3 vss \
            xc2 $decoupling vg2 vss \
            xc3 $decoupling vg3 vss] {
        lappend arrays [concat ${prefix}$name $sizes $top $bottom]
    }
    return [mim_row ${prefix}decoupling $x $y $arrays]
}

# Stage 1 stands as one column over the input coupling array: M1, the damping resistor, M2
# and RD1 are stacked so that lm_a, lm_b and s1_out are short met3 stubs between them.
# Returns {x_right y_top x_s1_out y_s1_out x_lm_a y_lm_a x_lm_b y_lm_b}, where s1_out rises
# on met5 and where lm_a and lm_b leave the damping resistor on met5.
proc stage1_block {x y} {
    global pin geometry

    # sizes and counts
    set finger {5 0.15}
    set m1_fingers 80
    set m2_fingers 60
    set unit 30
    set input_cap {2 3}
    set input_l 25
    set gate2_cap {1 3}
    set feedback {generic 2 8.64}
    set damping {generic 52.8 1.65}
    set gate2_res {0p35 0.35 1}
    set load {5p73 5.73 6.2}
    set load_strips 4
    set header {20 0.15 25}
    set header_units 6
    set ring_gap 0.73

    # input coupling and M2's gate decoupling
    set base [expr {$y + 4.0}]
    lassign [mim xcin $unit $input_l {*}$input_cap [expr {$x + 3.0}] $base] cin_left cin_right g1_bus rfin_bus
    path m4 0.8 0 $rfin_bus $cin_left $rfin_bus
    set x_cg2 [expr {$cin_right + 5.0}]
    lassign [mim xcg2 $unit $unit {*}$gate2_cap $x_cg2 $base] cg2_left cg2_right g2_bus vss_bus
    stack [expr {$cg2_right - 1.0}] $vss_bus m3 m4
    drop shared vss [expr {$cg2_right - 1.0}] $vss_bus

    # M1, RF1, the gate hold-off and the inverter on a channel of their own
    channel s1_m1 [expr {$g1_bus + 2.0}] {vss en s1_en_n}
    set ym1 [expr {[channel_top s1_m1] + 2.0}]
    row s1_m1 $x $ym1 vss [list \
        [list res xrf1 $feedback {g1 s1_out}] \
        [list nfet xm1 [concat $finger $m1_fingers] {lm_a g1 vss}] \
        [list nfet xhold {1 1 1} {g1 s1_en_n vss}] \
        [list nfet xin1 {1 4 1} {s1_en_n en vss}]]
    foreach key {xm1,glow xrf1,r0 xhold,d} {
        lassign [at $key] px py
        path m3 0.4 $px $py $px $g1_bus
        stack $px $g1_bus m3 m4
    }

    # damping resistor, M2 and RD1 stacked over M1
    set m1 $geometry(xm1)
    set xd [dict get $m1 x]
    set ydamp [expr {$ym1 + [dict get $m1 height] + $ring_gap}]
    res xrdamp {*}$damping $xd $ydamp lm_a lm_b ""
    set damp $geometry(xrdamp)
    set ym2 [expr {[dict get $damp top] + $ring_gap}]
    set xm2 [expr {$xd + 2.0}]
    mos xm2 nfet {*}$finger $m2_fingers $xm2 $ym2 s1_out g2 lm_b ""
    set m2 $geometry(xm2)
    set yload [expr {$ym2 + [dict get $m2 height] + $ring_gap}]
    set xload $xm2
    set load_top 0
    for {set strip 1} {$strip <= $load_strips} {incr strip} {
        lassign [res xrd1_$strip {*}$load $xload $yload s1_out top1 ""] used top
        set xload [expr {$xload + $used - 1.0}]
        set load_top [expr {max($load_top, $top)}]
    }
    set x_rg2 [expr {$xm2 + [dict get $m2 width] + 2.4}]
    res xrg2 {*}$gate2_res $x_rg2 $ym2 vg2 g2 ""

    # guard rings tied down to M1's, whose row bar reaches vss
    set damp_right [expr {$xd + [dict get $damp width]}]
    ring_bridge [expr {$xd + 0.3}] [expr {$ydamp - $ring_gap - 0.05}] [expr {$xd + 0.6}] [expr {$ydamp + 0.05}]
    ring_bridge [expr {$xm2 + 0.3}] [expr {[dict get $damp top] - 0.2}] [expr {$xm2 + 0.6}] [expr {$ym2 + 0.05}]
    for {set strip 1} {$strip <= $load_strips} {incr strip} {
        set left [dict get $geometry(xrd1_$strip) x]
        ring_bridge [expr {$left + 0.3}] [expr {$yload - $ring_gap - 0.05}] [expr {$left + 0.6}] [expr {$yload + 0.05}]
    }
    set m2_right [expr {$xm2 + [dict get $m2 width]}]
    ring_bridge [expr {$m2_right - 0.05}] [expr {$ym2 + 0.8}] [expr {$x_rg2 + 0.05}] [expr {$ym2 + 1.1}]

    # lm_a from M1's drain strap and lm_b from M2's source strap to the damping resistor
    set avoid [list [dict get $damp xc] [expr {[dict get $damp xc] + 0.8}]]
    lassign [at xrdamp,r0] - ya
    lassign [at xrdamp,r1] - yb
    foreach xs [strap_taps xm1 0 8 $avoid] {
        path m3 0.4 $xs [dict get $m1 ydrain] $xs $ya
        stack $xs [dict get $m1 ydrain] m2 m3
        stack $xs $ya m1 m3
    }
    foreach xs [strap_taps xm2 1 8 $avoid] {
        path m3 0.4 $xs $yb $xs [dict get $m2 ysource]
        stack $xs $yb m1 m3
        stack $xs [dict get $m2 ysource] m2 m3
    }
    set pad_a [expr {$xd + 42.0}]
    set pad_b [expr {$xd + 49.0}]
    foreach {xp yp} [list $pad_a $ya $pad_b $yb] {
        stack $xp $yp m1 m5
        landing $xp $yp
    }

    # s1_out: M2's drain strap up to the feet of RD1, a met4 bar over them to RF1's head
    set ybar [expr {$ym2 + [dict get $m2 height] + $ring_gap / 2.0}]
    set taps {}
    for {set strip 1} {$strip <= $load_strips} {incr strip} {
        lassign [at xrd1_$strip,r0] xc yfoot
        set best {}
        foreach xs [strap_taps xm2 0 2] {
            if {$best eq "" || abs($xs - $xc) < abs($best - $xc)} { set best $xs }
        }
        path m3 0.4 $best [dict get $m2 ydrain] $best $yfoot
        path m3 0.7 $best $yfoot $xc $yfoot
        stack $best [dict get $m2 ydrain] m2 m3
        stack $best $ybar m3 m4
        lappend taps $best
    }
    lassign [at xrf1,r1] xh yh
    stack $xh $yh m3 m4
    path m4 0.5 $xh $yh $xh $ybar [lindex $taps end] $ybar
    set x_rise [lindex $taps 1]
    stack $x_rise $ybar m4 m5

    # g2: M2's gate, RG2's head and the decoupling array's bus
    lassign [at xm2,g] xg yg
    lassign [at xrg2,r1] xr yr
    set x_down [expr {$cg2_left + 0.5}]
    stack $xg $yg m3 m4
    stack $xr $yr m3 m4
    path m4 0.4 $xg $yg $x_down $yg $x_down $g2_bus
    path m4 0.4 $xr $yr $xr $yg

    # supply and bias on a channel above the column, top1 on its highest track
    channel s1_top [expr {max($load_top, [dict get $geometry(xrg2) top]) + 2.0}] \
        {vg2 en s1_en_n vdd top1} 1.5 0.8
    for {set strip 1} {$strip <= $load_strips} {incr strip} {
        drop s1_top top1 {*}[at xrd1_$strip,r1]
    }
    drop s1_top vg2 {*}[at xrg2,r0]

    # supply header in one row over the channel, with the inverter's pfet
    set y_head [expr {[channel_top s1_top] + 2.0}]
    set entries {}
    for {set unit 1} {$unit <= $header_units} {incr unit} {
        lappend entries [list pfet xh1_$unit $header {top1 s1_en_n vdd}]
    }
    lappend entries [list pfet xip1 {1 2 1} {s1_en_n en vdd}]
    set height [row s1_top $x $y_head vdd $entries]
    set head_top [expr {$y_head + $height}]

    return [list $cg2_right $head_top $x_rise $ybar $pad_a $ya $pad_b $yb]
}

# Stage 2: one row on the shared channel, with the gate-side resistors, the mute pull-down and
# M3 under CC, then RD2, RF2A and the inverter's nfet, and the header with the inverter's pfet
# in a row of their own beyond; CC, COUT and CF2 stand above it, each flipped so that its bus
# on the row's side is the RF net that the row needs. Returns the right edges of the arrays
# and of the rows, then where rfout and s2_in leave their arrays' far buses:
# {x_right x_rows x_rfout y_rfout x_s2_in y_s2_in}.
proc stage2_block {x y} {
    global pin geometry

    # sizes and counts
    set finger {5 0.15}
    set m3_fingers 40
    set unit 30
    set coupling {2 2}
    set output_cap {2 4}
    set feedback_cap {4 4}
    set spacer 24

    set yrow [expr {$y + 2.0}]
    set height [row shared $x $yrow vss [list \
        [list res xrf2b {generic 2 24} {fbb gate}] \
        [list res xrg {0p69 0.69 5.3} {vg3 gate}] \
        [list res xrs {generic 10 3} {g3 gate}] \
        [list nfet xmute {5 0.15 2} {gate mute vss}] \
        [list nfet xm3 [concat $finger $m3_fingers] {drain g3 vss}] \
        [list res xrd2 {generic 10 20} {top2 drain}] \
        [list space gap $spacer {}] \
        [list res xrf2a {generic 2 24} {drain fba}] \
        [list nfet xin2 {0.5 8 1} {s2_en_n en vss}]]]

    # RD2's foot reaches the header on the top2 track
    set last $geometry(xin2)
    set x_head [expr {[dict get $last x] + [dict get $last width] + 3.0}]
    row shared $x_head $yrow vdd [list \
        [list pfet xh2 {15 0.15 20} {top2 s2_en_n vdd}] \
        [list pfet xip2 {0.42 8 1} {s2_en_n en vdd}]]
    set head $geometry(xip2)
    set x_rows [expr {[dict get $head x] + [dict get $head width] + 2.4}]

    set ymim [expr {$yrow + $height + 4.0}]
    lassign [mim xcc $unit $unit {*}$coupling [expr {$x + 8.0}] $ymim 1] cc_left cc_right gate_bus s2_in_bus
    lassign [mim xcout $unit $unit {*}$output_cap [expr {$cc_right + 6.0}] $ymim 1] out_left out_right drain_bus rfout_bus
    lassign [mim xcf2 $unit $unit {*}$feedback_cap [expr {$out_right + 6.0}] $ymim 1] cf2_left cf2_right fba_bus fbb_bus

    # gate: the three heads and the mute pull-down's drain up to CC's bus
    set xs {}
    foreach key {xrf2b,r1 xrg,r1 xrs,r1 xmute,d} {
        lassign [at $key] px py
        stack $px $py m3 m4
        path m4 0.4 $px $py $px $gate_bus
        lappend xs $px
    }
    path m4 0.8 [lindex $xs 0] $gate_bus $cc_left $gate_bus

    # g3: RS's foot to M3's lower gate row
    lassign [at xrs,r0] px py
    lassign [at xm3,glow] gx gy
    stack $px $py m3 m4
    stack $gx $gy m3 m4
    path m4 0.4 $px $py $px $gy $gx $gy

    # drain: M3's strap, RD2's head, RF2A's foot and COUT's bus
    set m3 $geometry(xm3)
    set ydrain [dict get $m3 ydrain]
    lassign [at xm3,d] dx dy
    stack $dx $dy m3 m4
    foreach tap [strap_taps xm3 0 4] {
        stack $tap $ydrain m2 m4
        landing $tap $ydrain
    }
    lassign [at xrd2,r1] hx hy
    lassign [at xrf2a,r0] fx fy
    set x_up [expr {$out_left + 1.0}]
    stack $hx $hy m3 m4
    stack $fx $fy m3 m4
    path m4 0.8 $dx $ydrain $fx $ydrain
    path m4 0.6 $hx $hy $hx $ydrain
    path m4 0.6 $fx $fy $fx $ydrain
    path m4 0.8 $x_up $ydrain $x_up $drain_bus

    # fba: RF2A's head along under COUT's bus to CF2's
    lassign [at xrf2a,r1] ax ay
    set y_fba [expr {$drain_bus - 2.4}]
    set x_fba [expr {$cf2_left + 3.0}]
    stack $ax $ay m3 m4
    path m4 0.5 $ax $ay $ax $y_fba $x_fba $y_fba $x_fba $fba_bus

    # fbb: RF2B's foot over the arrays on met5 to CF2's far bus
    lassign [at xrf2b,r0] bx by
    set y_fbb [expr {$fbb_bus + 4.5}]
    set x_fbb [expr {$cf2_left + 5.0}]
    stack $bx $by m3 m5
    path m5 1.6 $bx $by $bx $y_fbb $x_fbb $y_fbb
    stack $x_fbb $y_fbb m4 m5
    path m4 0.8 $x_fbb $y_fbb $x_fbb $fbb_bus

    set x_out [expr {$out_right + 1.0}]
    path m4 0.8 $out_right $rfout_bus $x_out $rfout_bus
    return [list $cf2_right $x_rows $x_out $rfout_bus [expr {$cc_left + 8.0}] $s2_in_bus]
}

# The core: bias and distribution at the bottom under a shared channel of supplies, bias and
# control, then stage 1 from the input edge and stage 2 toward the output edge. The bias side
# shares the trunks at the left edge; stage 1 has its own column at its left. The bypass line
# runs on met5 over the shared channel from S1 under the rfin wire to S2 beside rfout at the
# right edge, with S3 at its middle.
proc core_cell {} {
    global extent direct geometry track
    new_cell lna_core
    set direct {rfin g1 lm_a lm_b s1_out g2 s2_in gate g3 drain fba fbb rfout line gs1 gs2 gs3}
    set trunks_left 0.5
    set x 60.0
    set y [bias_block $x 0 b_]
    set y [bias_dist_block $x $y d_]
    channel shared $y {vdd vss vg2 vg3 en s2_en_n top2 mute byp byp_n}
    set y [channel_top shared]
    set column1 [expr {$x - 10.0}]
    set switch_res {0p35 0.35 17.5}
    set y_line [expr {$track(shared,vdd) + 1.5}]

    # S1 under the rfin wire, which runs along its drain strap, and its gate resistor above.
    # S1 and S2 take narrow straps, because their drains are the RF ports.
    set x_s1 [expr {$column1 - 12.0}]
    set y_s1 [expr {$y + 0.3}]
    mos byp_xs1 nfet 3.5 0.15 8 $x_s1 $y_s1 rfin gs1 line "" {strap 0.5}
    set s1 $geometry(byp_xs1)
    row_body shared vss [expr {$x_s1 - 1.6}] [expr {$x_s1 + [dict get $s1 width]}] $y_s1
    lassign [at byp_xs1,d] x_tap y_rfin
    stack $x_tap $y_rfin m3 m4
    lassign [at byp_xs1,g] gx gy
    set y_res [expr {$y_s1 + [dict get $s1 height] + 0.73}]
    res byp_xrgs1 {*}$switch_res [expr {$gx - 0.74}] $y_res gs1 byp shared
    lassign [at byp_xrgs1,r0] - fy
    path m3 0.4 $gx $gy $gx $fy
    ring_bridge [expr {$gx - 0.44}] [expr {$y_res - 0.78}] [expr {$gx - 0.14}] [expr {$y_res + 0.05}]
    set res_height [expr {[dict get $geometry(byp_xrgs1) top] - $y_res}]

    lassign [stage1_block $x [expr {$y_rfin - 2.5}]] s1_right s1_top x_rise y_rise x_lm_a y_lm_a x_lm_b y_lm_b
    lassign [stage2_block [expr {$s1_right + 8.0}] $y] s2_right s2_rows x_out y_out x_in y_in

    # Ports on the top edge: lm_a and lm_b straight up on met5, s1_out up on met5 and along
    # the edge on met4 to its label beside s2_in's. rfout leaves over CF2 on met5.
    set y_edge [expr {max($s1_top + 3.0, $y_out + 12.0)}]
    set y_label [expr {$y_edge - 0.8}]
    set y_run [expr {$y_out + 10.5}]
    path m5 1.6 $x_lm_a $y_lm_a $x_lm_a $y_edge
    path m5 1.6 $x_lm_b $y_lm_b $x_lm_b $y_edge
    path m4 0.8 $x_out $y_out $x_out $y_run
    stack $x_out $y_run m4 m5
    path m4 0.8 $x_in $y_in $x_in $y_edge
    set x_label [expr {$x_in - 7.0}]
    path m5 1.6 $x_rise $y_rise $x_rise $y_label
    stack $x_rise $y_label m4 m5
    path m4 0.8 $x_rise $y_label $x_label $y_label

    # S2 right of CF2 under the rfout run, its gate resistor below it
    set x_s2 [expr {$s2_right + 3.0}]
    set y_s2 [expr {$y_run - 9.5}]
    mos byp_xs2 nfet 5 0.15 16 $x_s2 $y_s2 rfout gs2 line "" {strap 0.5}
    lassign [at byp_xs2,d] dx dy
    path m3 0.4 $dx $dy $dx $y_run
    stack $dx $y_run m3 m5
    lassign [at byp_xs2,glow] gx gy
    set x_res [expr {$gx - 1.54}]
    set y_res [expr {$y_s2 - 0.73 - $res_height}]
    res byp_xrgs2 {*}$switch_res $x_res $y_res byp gs2 shared
    lassign [at byp_xrgs2,r1] - hy
    path m3 0.4 $gx $hy $gx $gy
    ring_bridge [expr {$x_res + 0.3}] [expr {$y_s2 - 0.93}] [expr {$x_res + 0.6}] [expr {$y_s2 + 0.05}]
    row_body shared vss $x_res [expr {$x_res + [dict get $geometry(byp_xrgs2) width]}] $y_res

    # the line, then S3 and the bleed resistor where half its length is reached
    lassign [at byp_xs1,s] x_start y_start
    lassign [at byp_xs2,s] x_end y_end
    stack $x_start $y_start m3 m5
    stack $x_end $y_end m3 m5
    path m5 1.6 $x_start $y_start $x_start $y_line $x_end $y_line $x_end $y_end
    set length [expr {($y_start - $y_line) + ($x_end - $x_start) + ($y_end - $y_line)}]
    set x_middle [expr {$x_start + $length / 2.0 - ($y_start - $y_line)}]
    set x_shunt [on_grid [expr {max($x_middle - 0.8, $s2_rows + 1.0)}]]
    row shared $x_shunt [expr {$y + 2.0}] vss [list \
        [list nfet byp_xs3 {5 0.15 4} {line gs3 vss}] \
        [list res byp_xrgs3 $switch_res {gs3 byp_n}] \
        [list res byp_xrb $switch_res {line vss}]]
    lassign [at byp_xs3,g] gx gy
    lassign [at byp_xrgs3,r0] fx fy
    path m3 0.4 $gx $gy $fx $gy $fx $fy
    foreach key {byp_xs3,d byp_xrb,r0} {
        lassign [at $key] px py
        stack $px $py m3 m5
        path m5 1.6 $px $py $px $y_line
    }

    finish_channels [list \
        [list $trunks_left {b_* d_* shared}] \
        [list $column1 {s1_* shared} 2.0]]

    set right [expr {$extent + 2.0}]
    path m5 1.6 $x_out $y_run $right $y_run

    foreach net {vdd vss en mute byp byp_n} {
        port_label $net $trunks_left
    }
    port_at rfin metal4 0.5 $y_rfin 0.3
    port_at rfout metal5 [expr {$right - 0.8}] $y_run 0.5
    port_at lm_a metal5 $x_lm_a $y_label 0.5
    port_at lm_b metal5 $x_lm_b $y_label 0.5
    port_at s1_out metal4 $x_label $y_label 0.3
    port_at s2_in metal4 $x_in [expr {$y_edge - 0.4}] 0.3
}

proc new_cell {name} {
    global track reach extent track_width pin geometry
    array unset track
    array unset reach
    array unset track_width
    array unset pin
    array unset geometry
    set extent 0
    load $name
}

# A block alone as a cell of its own, its ports on met4 at the left edge
proc block_cell {name ports body} {
    global direct
    new_cell $name
    set direct {}
    {*}$body
    finish_channels {{0.5 *}}
    foreach port $ports { port_label $port 0.5 }
}

set direct {}
if {[info exists procs_only]} return

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

# the bias blocks alone as well, for block-level checks
if {[info exists env(LAYOUT_BLOCKS)]} {
    set x 40.0
    foreach {cell ports body} [list \
            lna_bias {iref2 iref3 vdd vss en} [list bias_block $x 0 b_] \
            lna_bias_dist {iref2 iref3 vg2 vg3 vdd vss en} [list bias_dist_block $x 0 d_]] {
        block_cell $cell $ports $body
        gds write $cell.gds
    }
}

core_cell
gds write lna_core.gds
quit -noprompt
