# SHARED LAYOUT HELPERS

# Rows of generator devices without guard rings, taps under the rails, and one routing
# channel between the nMOS and the pMOS row: Metal2 tracks across, Metal1 stubs down and up.
# A device's source and drain leave on Metal2 through a via on each contact, its gate on
# Metal1 through a loop round the device's far side, because at the kit's contact pitch
# the three cannot leave side by side on one layer.
array set layout {
    flip 1 rail 0.6 rail_gap 0.22 pad 0.3 lead 0.12 loop 0.57 exit 0.45 conv 0.405 track_pitch 0.42
    track_clear 0.46 stub_pitch 0.39 centre 0.3
}

proc layout_box {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 * $::layout(flip)}]
    set x2 [expr {$x2 * $::layout(flip)}]
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 with its endcaps along x (h) or y (v) on each metal
proc layout_via {x y m1 m2} {
    foreach layer {m1 m2} dir [list $m1 $m2] inner {0.105 0.1} {
        if {$dir eq "h"} {
            layout_box $layer [expr {$x - 0.145}] [expr {$y - $inner}] [expr {$x + 0.145}] [expr {$y + $inner}]
        } else {
            layout_box $layer [expr {$x - $inner}] [expr {$y - 0.145}] [expr {$x + $inner}] [expr {$y + 0.145}]
        }
    }
    layout_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc layout_label {net layer x1 y1 x2 y2} {
    layout_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc layout_pitch {l} {expr {$l + 0.38}}

# Device with its centre at (x, y)
proc layout_place {name kind w l nf x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates [expr {$nf > 1}]
    select cell $name
    if {$::layout(flip) < 0} {sideways}
    lassign [select bbox] x1 y1 x2 y2
    move to [format %.3fum [expr {$x * $::layout(flip) - ($x2 - $x1) / 2.0}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc layout_advance {item} {
    lassign $item names kind w l ng
    expr {$::layout(lead) + $ng * [layout_pitch $l] + $::layout(loop) + $::layout(exit)}
}

# One transistor of a row, from x in direction d, contact nets in that order. The row's
# rail net goes to the rail, every other net into the channel as a stub. A centre device
# (loops 2) has its gate looped round both sides.
proc layout_transistor {row name kind wtotal l ng nets gate x d {loops 1}} {
    upvar #0 layout_row_$row geometry
    set w [expr {$wtotal / double($ng)}]
    set p [layout_pitch $l]
    set s $geometry(sense)
    set xs [expr {$x + $d * $::layout(lead)}]
    set yc [expr {$geometry(edge) + $s * $w / 2.0}]
    set xc [expr {$xs + $d * $ng * $p / 2.0}]
    layout_place $name $kind $w $l $ng $xc $yc

    # GATE LOOP
    set outer [expr {$w / 2.0 + 0.22}]
    set xg [expr {$xs + $d * ($ng * $p + $::layout(loop))}]
    set sides [expr {$loops == 2 ? [list $xg [expr {2 * $xc - $xg}]] : [list $xg]}]
    foreach xe $sides {
        set dir [expr {$xe > $xc ? 1 : -1}]
        set xnear [expr {$xc + $dir * ($ng / 2.0 - 0.5) * $p}]
        foreach yp [list [expr {$yc - $outer}] [expr {$yc + $outer}]] {
            layout_box m1 [expr {$xnear - $dir * 0.13}] [expr {$yp - 0.08}] [expr {$xe + $dir * 0.1}] [expr {$yp + 0.08}]
        }
        layout_box m1 [expr {$xe - 0.1}] [expr {$yc - $outer - 0.08}] [expr {$xe + 0.1}] [expr {$yc + $outer + 0.08}]
        lappend geometry(stubs) [list $gate [expr {$xe * $::layout(flip)}] [expr {$yc + $s * $outer}]]
    }

    # SOURCE AND DRAIN
    set yconv [expr {$yc + $s * ($outer + $::layout(conv))}]
    set x $xs
    foreach net $nets i [lsearch -all $nets *] {
        layout_via $x $yc h v
        if {$w < 0.5 && ($i == 0 || $i == $ng)} {
            set outward [expr {$i == 0 ? -$d : $d}]
            layout_box m1 [expr {$x - $outward * 0.145}] [expr {$yc - 0.105}] [expr {$x + $outward * 0.285}] [expr {$yc + 0.105}]
        }
        if {$net eq $geometry(rail)} {
            layout_box m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $geometry(rail_y)
            layout_via $x $geometry(rail_y) h v
        } else {
            layout_box m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $yconv
            layout_via $x $yconv v v
            lappend geometry(stubs) [list $net [expr {$x * $::layout(flip)}] $yconv]
        }
        set x [expr {$x + $d * $p}]
    }
    return [expr {$xg + $d * $::layout(exit)}]
}

# Pin on Metal2 from the cell's edge into the channel, labelled if the net is a port
proc layout_pin {row net x} {
    upvar #0 layout_row_$row geometry
    set y1 $geometry(pin_y)
    set y2 $geometry(conv_y)
    layout_box m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    if {$net in $::layout(ports)} {
        layout_label $net m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + ($y2 > $y1 ? 0.5 : -0.5)}]
    }
    layout_via $x $y2 v v
    lappend geometry(stubs) [list $net [expr {$x * $::layout(flip)}] $y2]
}

# Items of one row from x in direction d: {name kind w l ng nets gate}, {pin net} or
# {align mark}, which starts every row at the same x there. With twin 1 a device is drawn
# as its twin: the second of a pair of names, under the twin nets. A pin may name a pair
# of nets likewise, and a pin on net - only keeps its column free.
proc layout_items {row items x d marks {twin 0}} {
    foreach item $items {
        switch [lindex $item 0] {
            pin {
                set net [lindex $item 1]
                set net [expr {[llength $net] == 2 ? [lindex $net $twin] : [layout_twin $net $twin]}]
                if {$net ne "-"} {layout_pin $row $net $x}
                set x [expr {$x + $d * $::layout(exit)}]
            }
            align {set x [expr {$d * [dict get $marks [lindex $item 1]]}]}
            default {
                lassign $item names kind w l ng nets gate
                set twins {}
                foreach net $nets {lappend twins [layout_twin $net $twin]}
                set x [layout_transistor $row [lindex $names $twin] $kind $w $l $ng $twins \
                    [layout_twin $gate $twin] $x $d]
            }
        }
    }
    return $x
}

# Start of the first side device, clear of the centre devices or of the crossovers
proc layout_start {centre} {
    set x $::layout(centre)
    foreach item [concat [dict get $centre n] [dict get $centre p]] {
        lassign $item name kind w l ng
        set x [expr {max($x, $ng * [layout_pitch $l] / 2.0 + $::layout(loop) + $::layout(exit))}]
    }
    return $x
}

# Positions of the align marks, the furthest that any row reaches there. Rows are
# {x items} pairs, and may come from several cells, so that pins meet across cells.
proc layout_marks {rows {marks {}}} {
    set before $marks
    foreach row $rows {
        lassign $row at items
        foreach item $items {
            switch [lindex $item 0] {
                pin {set at [expr {$at + $::layout(exit)}]}
                align {
                    set mark [lindex $item 1]
                    if {[dict exists $marks $mark]} {set at [expr {max($at, [dict get $marks $mark])}]}
                    dict set marks $mark $at
                }
                default {set at [expr {$at + [layout_advance $item]}]}
            }
        }
    }
    if {$marks eq $before} {return $marks}
    return [layout_marks $rows $marks]
}

proc layout_twin {net half} {
    if {$half && [dict exists $::layout(twins) $net]} {return [dict get $::layout(twins) $net]}
    return $net
}

proc layout_finger_max {items} {
    set width 0
    foreach item $items {
        if {[llength $item] == 7} {set width [expr {max($width, [lindex $item 2] / double([lindex $item 4]))}]}
    }
    return $width
}

# Vertical frame of one row pair: vss rail, nMOS row, channel, pMOS row, vdd rail
proc layout_frame {base nitems pitems tracks} {
    global layout layout_row_n layout_row_p
    set nedge [expr {$base + $layout(rail) + $layout(rail_gap) + $layout(pad)}]
    set nconv [expr {$nedge + [layout_finger_max $nitems] + 0.22 + $layout(conv)}]
    set bottom [expr {$nconv + $layout(track_clear)}]
    set top [expr {$bottom + ([layout_levels $tracks] - 1) * $layout(track_pitch)}]
    set pconv [expr {$top + $layout(track_clear)}]
    set pedge [expr {$pconv + $layout(conv) + 0.22 + [layout_finger_max $pitems]}]
    array set layout_row_n [list sense 1 edge $nedge rail vss rail_y [expr {$base + $layout(rail) / 2.0}] \
        conv_y $nconv pin_y $base stubs {}]
    set ceiling [expr {$pedge + $layout(pad) + $layout(rail_gap) + $layout(rail)}]
    array set layout_row_p [list sense -1 edge $pedge rail vdd rail_y [expr {$ceiling - $layout(rail) / 2.0}] \
        conv_y $pconv pin_y $ceiling stubs {}]
    return [list $bottom $ceiling]
}

# Metal2 tracks from y0 upwards and the Metal1 stubs that reach them. A track entry lists
# the nets that share it. {twist a b} takes two tracks, a lower on the left and higher on
# the right, b the other way, so that a pair crossing the centre line has the same
# neighbours on both sides. At the centre a crosses over on Metal1 under b's Metal2.
proc layout_channel {y0 tracks} {
    global layout layout_row_n layout_row_p
    set pitch $layout(track_pitch)
    set d 0.46
    set runs {}
    foreach entry $tracks {
        if {[lindex $entry 0] ne "twist"} {
            foreach net $entry {set level($net,left) $y0; set level($net,right) $y0}
            set y0 [expr {$y0 + $pitch}]
            continue
        }
        lassign $entry - a b
        set y1 [expr {$y0 + $pitch}]
        array set level [list $a,left $y0 $a,right $y1 $b,left $y1 $b,right $y0]
        layout_via -$d $y0 v h
        layout_via $d $y1 v h
        layout_box m1 [expr {-$d - 0.105}] $y0 [expr {-$d + 0.105}] $y1
        layout_box m1 [expr {-$d - 0.105}] [expr {$y1 - 0.105}] [expr {$d + 0.105}] [expr {$y1 + 0.105}]
        layout_box m2 -0.1 [expr {$y0 - 0.1}] 0.1 [expr {$y1 + 0.1}]
        lappend extent($a,$y0) [expr {-$d - 0.145}] [expr {-$d + 0.145}]
        lappend extent($a,$y1) [expr {$d - 0.145}] [expr {$d + 0.145}]
        lappend extent($b,$y0) -0.1 0.1
        lappend extent($b,$y1) -0.1 0.1
        foreach x [list -$d 0 $d] {lappend runs [list $a $x $y0 $y1]}
        set y0 [expr {$y1 + $pitch}]
    }

    # STUBS
    foreach stub [concat $layout_row_n(stubs) $layout_row_p(stubs)] {
        lassign $stub net x y
        set side [expr {$x < 0 ? "left" : "right"}]
        if {![info exists level($net,$side)]} {error "net $net has no track"}
        set yt $level($net,$side)
        layout_box m1 [expr {$x - 0.105}] $y [expr {$x + 0.105}] $yt
        layout_via $x $yt v h
        lappend extent($net,$yt) [expr {$x - 0.145}] [expr {$x + 0.145}]
        lappend runs [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    }

    # TRACKS
    set segments {}
    foreach key [array names extent] {
        lassign [split $key ,] net y
        set xs [lsort -real $extent($key)]
        layout_box m2 [lindex $xs 0] [expr {$y - 0.1}] [lindex $xs end] [expr {$y + 0.1}]
        lappend segments [list $net $y [lindex $xs 0] [lindex $xs end]]
    }

    # Stubs of different nets that would touch, and tracks of different nets that would meet
    set faults {}
    foreach a $runs {
        foreach b $runs {
            lassign $a na xa ya1 ya2
            lassign $b nb xb yb1 yb2
            if {$na ne $nb && abs($xa - $xb) < $layout(stub_pitch) && $ya1 < $yb2 + 0.47 && $yb1 < $ya2 + 0.47} {
                lappend faults [format "stubs of %s and %s meet at x = %.2f" $na $nb $xa]
            }
        }
    }
    foreach a $segments {
        foreach b $segments {
            lassign $a na ya a1 a2
            lassign $b nb yb b1 b2
            if {$na ne $nb && $ya == $yb && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {
                lappend faults "tracks of $na and $nb meet"
            }
        }
    }
    if {$faults ne {}} {error [join [lsort -unique $faults] \n]}
}

# Number of tracks that the entries take
proc layout_levels {tracks} {
    set count 0
    foreach entry $tracks {incr count [expr {[lindex $entry 0] eq "twist" ? 2 : 1}]}
    return $count
}

# Rails and taps across x1..x2: vss at y0 over a substrate tap, vdd at y1 over a well tap
proc layout_rails {x1 x2 y0 y1 wellbottom} {
    global layout
    set r $layout(rail)
    layout_box nwell $x1 $wellbottom $x2 $y1
    layout_label vss m1 $x1 $y0 $x2 [expr {$y0 + $r}]
    layout_box psubdiff [expr {$x1 + 0.2}] [expr {$y0 + 0.25}] [expr {$x2 - 0.2}] [expr {$y0 + 0.55}]
    layout_box psubdiffcont [expr {$x1 + 0.27}] [expr {$y0 + 0.32}] [expr {$x2 - 0.27}] [expr {$y0 + 0.48}]
    layout_label vdd m1 $x1 [expr {$y1 - $r}] $x2 $y1
    layout_box nsubdiff [expr {$x1 + 0.24}] [expr {$y1 - 0.54}] [expr {$x2 - 0.24}] [expr {$y1 - 0.24}]
    layout_box nsubdiffcont [expr {$x1 + 0.31}] [expr {$y1 - 0.47}] [expr {$x2 - 0.31}] [expr {$y1 - 0.31}]
}

proc layout_save {cell folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    select top cell
    writeall force
    save $cell
    cd $here
}

# Mirrored row pair: centre devices once with gates looped on both sides, then the top
# side's devices leftwards and their bottom-side twins rightwards, then the devices of
# neither side at the left and right ends. Returns the two outer edges.
proc layout_mirrored {plan marks} {
    global layout
    foreach row {n p} {
        foreach item [dict get $plan centre $row] {
            lassign $item name kind w l ng nets gate
            set start [expr {-$ng * [layout_pitch $l] / 2.0 - $layout(lead)}]
            layout_transistor $row $name $kind $w $l $ng $nets $gate $start 1 2
        }
    }
    set edges {}
    foreach side {left right} twin {0 1} flip {-1 1} {
        set layout(flip) $flip
        set edge 0
        foreach row {n p} {
            set x [layout_items $row [dict get $plan $row] [layout_start [dict get $plan centre]] 1 $marks $twin]
            set edge [expr {max($edge, [layout_items $row [dict get $plan $side $row] $x 1 $marks])}]
        }
        lappend edges [expr {$flip * $edge}]
    }
    set layout(flip) 1
    return $edges
}

# Rows of a plan for layout_marks
proc layout_rows {plan} {
    set x [layout_start [dict get $plan centre]]
    set rows {}
    foreach row {n p} {
        foreach side {left right} {
            lappend rows [list $x [concat [dict get $plan $row] [dict get $plan $side $row]]]
        }
    }
    return $rows
}

# A cell from its plan: the dict of ports, twins, centre, n, p, left, right and tracks. Align
# marks are shared with the plans of the cells in others.
proc layout_cell {cell plan others folder} {
    global layout
    cellname create $cell
    load $cell
    set layout(flip) 1
    set layout(ports) [dict get $plan ports]
    set layout(twins) [dict get $plan twins]
    set rows [layout_rows $plan]
    foreach other $others {set rows [concat $rows [layout_rows $other]]}
    set marks [layout_marks $rows]

    set tracks [dict get $plan tracks]
    foreach row {n p} {
        set all($row) [concat [dict get $plan centre $row] [dict get $plan $row] \
            [dict get $plan left $row] [dict get $plan right $row]]
    }
    lassign [layout_frame 0 $all(n) $all(p) $tracks] channel height
    lassign [layout_mirrored $plan $marks] left right
    layout_channel $channel $tracks
    set well [expr {$channel + ([layout_levels $tracks] - 1) * $layout(track_pitch) + 0.3}]
    layout_rails $left $right 0 $height $well
    layout_save $cell $folder
}

# KAZRACE_ARBITER
# The latch halves meet at the centre line, so that q and qb stay short. Contact nets run
# from the centre outwards. Each nMOS shares its column with the pMOS above it, so that
# their stubs never cross.

proc kazrace_arbiter_plan {} {
    dict create ports {in_top in_bottom arbiter_clock main q qb vdd vss} twins {
        in_top in_bottom in_bottom in_top q qb qb q q_stack qb_stack c1_stack c2_stack
        drain_top drain_bottom sense_top sense_bottom sense_bottom sense_top
        hold_top hold_bottom hold_bottom hold_top hold_top_stack hold_bottom_stack main_dummy main
    } centre {n {} p {}} n {
        {{xqnf xbnf} nmos 8 0.13 4 {q_stack q q_stack q q_stack} qb}
        {{xqni xbni} nmos 8 0.13 4 {vss q_stack vss q_stack vss} in_top}
        {align pins}
        {align sampler}
        {{xsit xsib} nmos 1 0.13 1 {tail drain_top} qb}
        {{xstail xstail_twin} nmos 1.5 0.13 1 {tail vss} arbiter_clock}
        {{xsnt xsnb} nmos 1.5 0.13 1 {sense_top drain_top} sense_bottom}
        {{xhtn xhbn} nmos 1 0.13 1 {hold_top hold_top_stack} sense_top}
        {{xhtm xhbm} nmos 1 0.13 1 {hold_top_stack vss} hold_bottom}
        {{xodn xomn} nmos 1 0.13 1 {main_dummy vss} hold_top}
        {{xc1nt xc2nb} nmos 1.2 0.13 1 {both_b c1_stack} in_top}
        {{xc1nb xc2nt} nmos 1.2 0.13 1 {vss c1_stack} in_bottom}
        {{xkn xkn_twin} nmos 0.5 0.13 1 {arbiter_clock vss} both_b}
        {pin in_top}
    } p {
        {{xqpf xbpf} pmos 10 0.13 4 {vdd q vdd q vdd} qb}
        {{xqpi xbpi} pmos 0.6 0.13 1 {q vdd} in_top}
        {align pins}
        {pin q}
        {pin arbiter_clock}
        {pin main_dummy}
        {align sampler}
        {{xsdt xsdb} pmos 0.3 0.13 1 {drain_top vdd} arbiter_clock}
        {{xsrt xsrb} pmos 0.3 0.13 1 {sense_top vdd} arbiter_clock}
        {{xspt xspb} pmos 1 0.13 1 {sense_top vdd} sense_bottom}
        {{xhtp xhbp} pmos 0.8 0.13 1 {hold_top vdd} sense_top}
        {{xhtf xhbf} pmos 0.8 0.13 1 {hold_top vdd} hold_bottom}
        {{xodp xomp} pmos 1.5 0.13 1 {main_dummy vdd} hold_top}
        {{xc1pt xc2pb} pmos 0.6 0.13 1 {both_b vdd} in_top}
        {{xc1pb xc2pt} pmos 0.6 0.13 1 {both_b vdd} in_bottom}
        {{xkp xkp_twin} pmos 0.75 0.13 1 {arbiter_clock vdd} both_b}
    } left {n {} p {}} right {n {} p {}} tracks {
        tail {q_stack qb_stack hold_top_stack hold_bottom_stack c1_stack c2_stack}
        {drain_top drain_bottom} {twist hold_top hold_bottom} {main_dummy main}
        {twist sense_top sense_bottom} both_b {twist in_top in_bottom} {}
        {twist qb q} {} arbiter_clock
    }
}

proc kazrace_arbiter_draw {{folder build/layout}} {
    layout_cell kazrace_arbiter [kazrace_arbiter_plan] [list [kazrace_shadow_plan]] $folder
}

# KAZRACE_SHADOW
# The sampler repeats the arbiter's main sampler, and its pins meet the arbiter's. The delay
# and settle chains run inwards, so that each stage's output meets the next stage's gate
# loop. In the flag and mux rows each column pairs the nMOS and the pMOS that share a gate.

proc kazrace_shadow_plan {} {
    dict create ports {arbiter_clock q qb main shadow flag response done vdd vss} twins {
        q qb qb q drain_top drain_bottom sense_top sense_bottom sense_bottom sense_top
        hold_top hold_bottom hold_bottom hold_top hold_top_stack hold_bottom_stack
        shadow_b shadow e1_stack e2_stack
    } centre {n {} p {}} n {
        {{xsit xsib} nmos 1 0.13 1 {tail drain_top} qb}
        {{xstail xstail_twin} nmos 1.5 0.13 1 {tail vss} shadow_clock}
        {{xsnt xsnb} nmos 1.5 0.13 1 {sense_top drain_top} sense_bottom}
        {align pins}
        {pin q}
        {pin arbiter_clock}
        {pin {- main}}
        {align sampler}
        {{xhtn xhbn} nmos 1 0.13 1 {hold_top hold_top_stack} sense_top}
        {{xhtm xhbm} nmos 1 0.13 1 {hold_top_stack vss} hold_bottom}
        {{xobn xosn} nmos 1 0.13 1 {shadow_b vss} hold_top}
        {align decision}
        {{xe1nt xe2nb} nmos 0.3 0.13 1 {decided e1_stack} sense_top}
        {{xe1nb xe2nt} nmos 0.3 0.13 1 {vss e1_stack} sense_bottom}
        {{xd6n xd6n_twin} nmos 0.5 0.13 1 {shadow_clock vss} delay5}
    } p {
        {{xsdt xsdb} pmos 0.3 0.13 1 {vdd drain_top} shadow_clock}
        {{xsrt xsrb} pmos 0.3 0.13 1 {sense_top vdd} shadow_clock}
        {{xspt xspb} pmos 1 0.13 1 {sense_top vdd} sense_bottom}
        {align pins}
        {align sampler}
        {{xhtp xhbp} pmos 0.8 0.13 1 {hold_top vdd} sense_top}
        {{xhtf xhbf} pmos 0.8 0.13 1 {hold_top vdd} hold_bottom}
        {{xobp xosp} pmos 1.5 0.13 1 {shadow_b vdd} hold_top}
        {pin shadow_b}
        {align decision}
        {{xe1pt xe2pb} pmos 0.3 0.13 1 {decided vdd} sense_top}
        {{xe1pb xe2pt} pmos 0.3 0.13 1 {decided vdd} sense_bottom}
        {{xd6p xd6p_twin} pmos 0.75 0.13 1 {shadow_clock vdd} delay5}
    } left {
        n {
            {xdn1 nmos 0.45 0.13 1 {done_b done_stack} arbiter_clock}
            {xdn2 nmos 0.45 0.13 1 {done_stack vss} settle8}
            {xdon nmos 0.5 0.13 1 {done vss} done_b}
            {pin -}
            {xw8n nmos 0.3 0.3 1 {settle8 vss} settle7}
            {xw7n nmos 0.3 0.3 1 {settle7 vss} settle6}
            {xw6n nmos 0.3 0.3 1 {settle6 vss} settle5}
            {xw5n nmos 0.3 0.3 1 {settle5 vss} settle4}
            {xw4n nmos 0.3 0.13 1 {settle4 vss} settle3}
            {xw3n nmos 0.3 0.13 1 {settle3 vss} settle2}
            {xw2n nmos 0.3 0.13 1 {settle2 vss} settle1}
            {xw1n nmos 0.3 0.13 1 {settle1 vss} decided}
            {xd5n nmos 0.3 0.13 1 {delay5 vss} delay4}
            {xd4n nmos 0.3 0.3 1 {delay4 vss} delay3}
            {xd3n nmos 0.3 0.3 1 {delay3 vss} delay2}
            {xd2n nmos 0.3 0.3 1 {delay2 vss} delay1}
            {xd1n nmos 0.3 0.3 1 {delay1 vss} arbiter_clock}
        }
        p {
            {xdp1 pmos 0.45 0.13 1 {done_b vdd} arbiter_clock}
            {xdp2 pmos 0.45 0.13 1 {done_b vdd} settle8}
            {xdop pmos 0.75 0.13 1 {done vdd} done_b}
            {pin done}
            {xw8p pmos 0.45 0.3 1 {settle8 vdd} settle7}
            {xw7p pmos 0.45 0.3 1 {settle7 vdd} settle6}
            {xw6p pmos 0.45 0.3 1 {settle6 vdd} settle5}
            {xw5p pmos 0.45 0.3 1 {settle5 vdd} settle4}
            {xw4p pmos 0.45 0.13 1 {settle4 vdd} settle3}
            {xw3p pmos 0.45 0.13 1 {settle3 vdd} settle2}
            {xw2p pmos 0.45 0.13 1 {settle2 vdd} settle1}
            {xw1p pmos 0.45 0.13 1 {settle1 vdd} decided}
            {xd5p pmos 0.45 0.13 1 {delay5 vdd} delay4}
            {xd4p pmos 0.45 0.3 1 {delay4 vdd} delay3}
            {xd3p pmos 0.45 0.3 1 {delay3 vdd} delay2}
            {xd2p pmos 0.45 0.3 1 {delay2 vdd} delay1}
            {xd1p pmos 0.45 0.3 1 {delay1 vdd} arbiter_clock}
        }
    } right {
        n {
            {xmbn nmos 0.3 0.13 1 {main_b vss} main}
            {xfn1 nmos 0.6 0.13 1 {flag flag_true} main}
            {xfn2 nmos 0.6 0.13 1 {flag_true vss} shadow}
            {xfn3 nmos 0.6 0.13 1 {flag flag_false} shadow_b}
            {xfn4 nmos 0.6 0.13 1 {flag_false vss} main_b}
            {xfbn nmos 0.6 0.13 1 {flag_b vss} flag}
            {pin -}
            {xrn1 nmos 1.2 0.13 1 {response_b response_shadow} flag}
            {xrn2 nmos 1.2 0.13 1 {response_shadow vss} shadow}
            {xrn3 nmos 1.2 0.13 1 {response_b response_main} flag_b}
            {xrn4 nmos 1.2 0.13 1 {response_main vss} main}
            {xron nmos 0.5 0.13 1 {response vss} response_b}
            {pin -}
        }
        p {
            {xmbp pmos 0.45 0.13 1 {main_b vdd} main}
            {xfp1 pmos 0.9 0.13 1 {flag_pull vdd} main}
            {xfp2 pmos 0.9 0.13 1 {flag_pull vdd} shadow}
            {xfp4 pmos 0.9 0.13 1 {flag flag_pull} shadow_b}
            {xfp3 pmos 0.9 0.13 1 {flag flag_pull} main_b}
            {xfbp pmos 0.9 0.13 1 {flag_b vdd} flag}
            {pin flag}
            {xrp1 pmos 1.8 0.13 1 {response_pull vdd} flag}
            {xrp2 pmos 1.8 0.13 1 {response_pull vdd} shadow}
            {xrp3 pmos 1.8 0.13 1 {response_b response_pull} flag_b}
            {xrp4 pmos 1.8 0.13 1 {response_b response_pull} main}
            {xrop pmos 0.75 0.13 1 {response vdd} response_b}
            {pin response}
        }
    } tracks {
        {tail done_stack flag_true response_shadow}
        {hold_top_stack hold_bottom_stack e1_stack e2_stack flag_false response_main}
        {drain_top drain_bottom delay1 delay2 delay3 delay4 settle1 settle2 settle3 settle4 settle5 settle6 settle7}
        {twist hold_top hold_bottom} main {twist sense_top sense_bottom} decided {twist qb q} {}
        shadow_clock delay5 arbiter_clock {settle8 main_b} {done_b flag_b} {done response_b}
        shadow_b shadow flag response
        {flag_pull response_pull}
    }
}

proc kazrace_shadow_draw {{folder build/layout}} {
    layout_cell kazrace_shadow [kazrace_shadow_plan] [list [kazrace_arbiter_plan]] $folder
}
