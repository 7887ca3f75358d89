# SHARED LAYOUT HELPERS

array set layout {
    rail 0.6 rail_gap 0.22 pad 0.3 lead 0.12 loop 0.57 exit 0.45 conv 0.405
    track_pitch 0.42 track_clear 0.46 stub_pitch 0.39 crossover 0.46 flip 1
}

# Box in um, mirrored about x = 0 while flip is -1
proc layout_box {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 * $::layout(flip)}]
    set x2 [expr {$x2 * $::layout(flip)}]
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 with its endcaps along x (h) or y (v) on each metal. The kit's via1_draw refuses a
# 0.2 um box by rounding, so the cut and both enclosures are painted here.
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

proc layout_advance {item} {
    lassign $item names kind w l ng
    expr {$::layout(lead) + $ng * [layout_pitch $l] + $::layout(loop) + $::layout(exit)}
}

# Device centred at (x, y)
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

# Transistor from x outwards, its contact nets in that order. Source and drain leave on
# Metal2, the gate on Metal1 round the far side, because at the kit's contact pitch the
# three cannot leave side by side on one layer.
proc layout_transistor {row name kind wtotal l ng nets gate x} {
    upvar #0 layout_row_$row geometry
    set w [expr {$wtotal / double($ng)}]
    set p [layout_pitch $l]
    set s $geometry(sense)
    set xs [expr {$x + $::layout(lead)}]
    set yc [expr {$geometry(edge) + $s * $w / 2.0}]
    layout_place $name $kind $w $l $ng [expr {$xs + $ng * $p / 2.0}] $yc

    # GATE LOOP
    set outer [expr {$w / 2.0 + 0.22}]
    set xg [expr {$xs + $ng * $p + $::layout(loop)}]
    set xlast [expr {$xs + ($ng - 0.5) * $p}]
    foreach yp [list [expr {$yc - $outer}] [expr {$yc + $outer}]] {
        layout_box m1 [expr {$xlast - 0.13}] [expr {$yp - 0.08}] [expr {$xg + 0.1}] [expr {$yp + 0.08}]
    }
    layout_box m1 [expr {$xg - 0.1}] [expr {$yc - $outer - 0.08}] [expr {$xg + 0.1}] [expr {$yc + $outer + 0.08}]
    lappend geometry(stubs) [list $gate [expr {$xg * $::layout(flip)}] [expr {$yc + $s * $outer}]]

    # SOURCE AND DRAIN
    # Under 0.5 um a contact's Metal1 misses the 0.09 um2 minimum area, so the outer pads
    # grow outwards, into the room that lead and loop keep free.
    set yconv [expr {$yc + $s * ($outer + $::layout(conv))}]
    set x $xs
    foreach net $nets i [lsearch -all $nets *] {
        layout_via $x $yc h v
        if {$w < 0.5 && ($i == 0 || $i == $ng)} {
            set out [expr {$i == 0 ? -1 : 1}]
            layout_box m1 [expr {$x - $out * 0.145}] [expr {$yc - 0.105}] [expr {$x + $out * 0.285}] [expr {$yc + 0.105}]
        }
        if {$net eq $geometry(rail)} {
            layout_box m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $geometry(rail_y)
            layout_via $x $geometry(rail_y) h v
        } else {
            layout_box m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $yconv
            layout_via $x $yconv v v
            lappend geometry(stubs) [list $net [expr {$x * $::layout(flip)}] $yconv]
        }
        set x [expr {$x + $p}]
    }
    return [expr {$xg + $::layout(exit)}]
}

# Edge pin on Metal2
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

proc layout_twin {net twin} {
    if {$twin && [dict exists $::layout(twins) $net]} {return [dict get $::layout(twins) $net]}
    return $net
}

# Items of one row from x outwards: {name kind w l ng nets gate}, {pin net}, or {align mark},
# which starts every row at the same x there. With twin 1 a device is drawn as its twin: the
# second of its pair of names, under the twin nets. A pin may name a pair of nets likewise,
# and a pin on net - only keeps its column free.
proc layout_items {row items x marks {twin 0}} {
    foreach item $items {
        switch [lindex $item 0] {
            pin {
                set net [lindex $item 1]
                set net [expr {[llength $net] == 2 ? [lindex $net $twin] : [layout_twin $net $twin]}]
                if {$net ne "-"} {layout_pin $row $net $x}
                set x [expr {$x + $::layout(exit)}]
            }
            align {set x [dict get $marks [lindex $item 1]]}
            default {
                lassign $item names kind w l ng nets gate
                set twins {}
                foreach net $nets {lappend twins [layout_twin $net $twin]}
                set x [layout_transistor $row [lindex $names $twin] $kind $w $l $ng $twins \
                    [layout_twin $gate $twin] $x]
            }
        }
    }
    return $x
}

# Align marks over the rows of several cells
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

proc layout_rows {plan} {
    set rows {}
    foreach row {n p} {
        foreach side {left right} {
            lappend rows [list [dict get $plan start] [concat [dict get $plan $row] [dict get $plan $side $row]]]
        }
    }
    return $rows
}

proc layout_levels {tracks} {
    set count 0
    foreach entry $tracks {incr count [expr {[lindex $entry 0] eq "twist" ? 3 : 1}]}
    return $count
}

proc layout_finger_max {items} {
    set width 0
    foreach item $items {
        if {[llength $item] == 7} {set width [expr {max($width, [lindex $item 2] / double([lindex $item 4]))}]}
    }
    return $width
}

# Row, channel and rail heights, the centre block hanging depth below the p row edge
# above every track
proc layout_frame {nitems pitems tracks depth} {
    global layout layout_row_n layout_row_p
    set nedge [expr {$layout(rail) + $layout(rail_gap) + $layout(pad)}]
    set nconv [expr {$nedge + [layout_finger_max $nitems] + 0.22 + $layout(conv)}]
    set bottom [expr {$nconv + $layout(track_clear)}]
    set top [expr {$bottom + ([layout_levels $tracks] - 1) * $layout(track_pitch)}]
    set rise [expr {$layout(conv) + 0.22 + [layout_finger_max $pitems]}]
    set pedge [expr {$top + $layout(track_clear) + max($rise, $depth)}]
    set pconv [expr {$pedge - $rise}]
    set ceiling [expr {$pedge + $layout(pad) + $layout(rail_gap) + $layout(rail)}]
    array set layout_row_n [list sense 1 edge $nedge rail vss rail_y [expr {$layout(rail) / 2.0}] \
        conv_y $nconv pin_y 0 stubs {}]
    array set layout_row_p [list sense -1 edge $pedge rail vdd rail_y [expr {$ceiling - $layout(rail) / 2.0}] \
        conv_y $pconv pin_y $ceiling stubs {}]
    return [list $bottom $ceiling]
}

# Channel from y0 upwards. A track entry lists the nets that share it. {twist a b} takes
# three tracks, a low on the left and high on the right, b the other way, the middle one
# empty. A pair that crosses the centre line sees the same neighbours on both sides that
# way; two tracks of its own would leave each net with different ones.
proc layout_channel {y0 tracks keepouts} {
    global layout layout_row_n layout_row_p
    set pitch $layout(track_pitch)
    set d $layout(crossover)
    set runs {}

    # CROSSOVERS
    foreach entry $tracks {
        if {[lindex $entry 0] ne "twist"} {
            foreach net $entry {array set level [list $net,left $y0 $net,right $y0]}
            set y0 [expr {$y0 + $pitch}]
            continue
        }
        lassign $entry - a b
        set y1 [expr {$y0 + 2 * $pitch}]
        array set level [list $a,left $y0 $a,right $y1 $b,left $y1 $b,right $y0]
        layout_via -$d $y0 v h
        layout_via $d $y1 v h
        set ym [expr {$y0 + $pitch}]
        layout_box m1 [expr {-$d - 0.105}] $y0 [expr {-$d + 0.105}] $ym
        layout_box m1 [expr {-$d - 0.105}] [expr {$ym - 0.105}] [expr {$d + 0.105}] [expr {$ym + 0.105}]
        layout_box m1 [expr {$d - 0.105}] $ym [expr {$d + 0.105}] $y1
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
    # A track that only joins two stubs in one column is stretched to the Metal2 minimum area.
    set segments {}
    foreach key [array names extent] {
        lassign [split $key ,] net y
        set xs [lsort -real $extent($key)]
        set x1 [expr {min([lindex $xs 0], ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.36)}]
        set x2 [expr {max([lindex $xs end], ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.36)}]
        layout_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        lappend segments [list $net $y $x1 $x2]
    }

    # SHORTS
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
        foreach keepout $keepouts {
            lassign $keepout x1 x2 y1
            if {$ya > $y1 && $a1 < $x2 && $x1 < $a2} {lappend faults "track of $na runs under the centre"}
        }
    }
    if {$faults ne {}} {error [join [lsort -unique $faults] \n]}
}

# Rails and taps
proc layout_rails {x1 x2 y1 well} {
    set r $::layout(rail)
    layout_box nwell $x1 $well $x2 $y1
    layout_label vss m1 $x1 0 $x2 $r
    layout_box psubdiff [expr {$x1 + 0.2}] 0.25 [expr {$x2 - 0.2}] 0.55
    layout_box psubdiffcont [expr {$x1 + 0.27}] 0.32 [expr {$x2 - 0.27}] 0.48
    layout_label vdd m1 $x1 [expr {$y1 - $r}] $x2 $y1
    layout_box nsubdiff [expr {$x1 + 0.24}] [expr {$y1 - 0.54}] [expr {$x2 - 0.24}] [expr {$y1 - 0.24}]
    layout_box nsubdiffcont [expr {$x1 + 0.31}] [expr {$y1 - 0.47}] [expr {$x2 - 0.31}] [expr {$y1 - 0.31}]
}

# Centre block strip positions
proc layout_strip {k} {expr {0.255 + 0.51 * $k}}

# Finger row from strip k0 over the poly already painted, each strip {net y1 y2} or {}.
# Contacts cover part of a finger only and keep clear of the facing strips, since Metal1
# beside a finger or a strip adds more to a node than its diffusion does.
proc layout_fingers {kind k0 y0 height strips} {
    set x1 [expr {[layout_strip $k0] - 0.15}]
    set x2 [expr {[layout_strip [expr {$k0 + [llength $strips] - 1}]] + 0.15}]
    layout_box ${kind}diff $x1 $y0 $x2 [expr {$y0 + $height}]
    set k $k0
    foreach strip $strips {
        if {$strip ne {}} {
            lassign $strip net y1 y2
            layout_wire ${kind}diffc $k $y1 $y2
            layout_wire m1 $k [expr {$y1 - 0.05}] [expr {$y2 + 0.05}]
        }
        set k [expr {$k + 1}]
    }
}

proc layout_poly {k y1 y2} {layout_wire poly $k $y1 $y2}

# Vertical wire on strip k
proc layout_wire {layer k y1 y2} {
    set x [layout_strip $k]
    set half [expr {$layer eq "poly" ? 0.065 : 0.08}]
    layout_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc layout_bar {layer x1 x2 y half} {
    layout_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Poly contact with Metal1
proc layout_gate_contact {x y} {
    layout_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout_box polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    layout_box m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Cell from its plan: n and p hold the top side's devices, drawn outwards from start and
# mirrored rightwards as their twins, left and right the devices of neither side further
# out. The plan's centre procedure draws what lies within start and returns the areas that
# no track may enter and the lower edge of the n well, or {} for the usual one.
proc layout_cell {cell plan others folder} {
    global layout layout_row_p
    cellname create $cell
    load $cell
    set layout(ports) [dict get $plan ports]
    set layout(twins) [dict get $plan twins]
    set rows [layout_rows $plan]
    foreach other $others {set rows [concat $rows [layout_rows $other]]}
    set marks [layout_marks $rows]

    # ROWS
    foreach row {n p} {
        set all($row) [concat [dict get $plan $row] [dict get $plan left $row] [dict get $plan right $row]]
    }
    set tracks [dict get $plan tracks]
    lassign [layout_frame $all(n) $all(p) $tracks [dict get $plan depth]] channel height
    set edges {}
    foreach side {left right} twin {0 1} flip {-1 1} {
        set layout(flip) $flip
        set edge 0
        foreach row {n p} {
            set x [layout_items $row [dict get $plan $row] [dict get $plan start] $marks $twin]
            set edge [expr {max($edge, [layout_items $row [dict get $plan $side $row] $x $marks])}]
        }
        lappend edges [expr {$flip * $edge}]
    }

    # CENTRE
    lassign [[dict get $plan centre] [dict get $plan start] $layout_row_p(edge) $height] keepouts well
    set layout(flip) 1

    # CHANNEL AND RAILS
    layout_channel $channel $tracks $keepouts
    if {$well eq {}} {set well [expr {$channel + ([layout_levels $tracks] - 1) * $layout(track_pitch) + 0.3}]}
    layout_rails {*}$edges $height $well

    # SAVE
    file mkdir $folder
    set here [pwd]
    cd $folder
    writeall force
    cd $here
}

# Straight Metal2 pin to the edge
proc layout_riser {net x y edge} {
    layout_box m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $edge
    layout_label $net m2 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + ($y > $edge ? 0.5 : -0.5)}]
}

# KAZRACE_ARBITER
# The NAND latch hangs from the p row at the centre line: its pMOS in the row, its nMOS
# 0.92 um below and the main sampler's input pair under them. Each half carries its output
# on Metal1 along one row of the channel between them to the gate contact of the other half
# on the centre line, while its own gate contact sits on the other row, so that q and qb
# meet only at those two contacts. The completion gates share the latch input's poly beside
# the latch, so that each path end stays on its own side; c1_stack and c2_stack cross over.

proc kazrace_arbiter_centre {pin top ceiling} {
    global layout layout_row_p
    # lower edge of the latch pMOS, upper and lower edges of its nMOS, lower edge of the pair
    set pmos [expr {$top - 2.5}]
    set nmos [expr {$pmos - 0.92}]
    set base [expr {$nmos - 2.0}]
    set pair [expr {$base - 1.35}]
    set jumper [expr {$pmos + 0.95}]
    set rows [list [expr {$pmos - 0.22}] [expr {$nmos + 0.22}]]
    foreach twin {0 1} flip {-1 1} {
        set layout(flip) $flip
        foreach net {q q_stack in_top c1_stack c2_stack drain_top} {set $net [layout_twin $net $twin]}
        lassign [expr {$twin ? [lreverse $rows] : $rows}] link bar

        # GATES
        layout_poly 0.5 [expr {$pair - 0.18}] [expr {$top + 0.2}]
        foreach k {1.5 2.5 3.5} {
            layout_poly $k [expr {$base - 0.2}] [expr {$nmos + 0.18}]
            layout_poly $k [expr {$pmos - 0.18}] [expr {$top + 0.2}]
        }
        foreach y [list [expr {$base - 0.135}] [expr {$top + 0.135}]] {
            layout_bar poly [expr {[layout_strip 0.5] - 0.065}] [expr {[layout_strip 3.5] + 0.065}] $y 0.065
        }
        layout_bar poly -0.15 [layout_strip 0.5] $bar 0.065
        layout_gate_contact 0 $bar
        foreach k {4.5 9.5 11.5} end [list $nmos [expr {$base + 1.2}] [expr {$base + 1.2}]] {
            layout_poly $k [expr {$base - 0.2}] [expr {$end + 0.18}]
        }
        foreach k {5.5 6.5 7.5} {layout_poly $k [expr {$base - 0.2}] [expr {$pmos + 0.78}]}
        layout_bar poly [expr {[layout_strip 4.5] - 0.065}] [expr {$pin + 0.15}] [expr {$base - 0.135}] 0.065
        layout_gate_contact $pin [expr {$base - 0.135}]

        # DIFFUSION
        set drain [list [expr {$pmos + 0.07}] [expr {$pmos + 0.57}]]
        set source [list [expr {$top - 0.91}] [expr {$top - 0.07}]]
        layout_fingers p 0 $pmos 2.5 [list [list vdd {*}$source] [list $q {*}$drain] \
            [list vdd {*}$source] [list $q {*}$drain] [list vdd {*}$source]]
        set small [list [expr {$pmos + 0.07}] [expr {$pmos + 0.53}]]
        layout_fingers p 5 $pmos 0.6 [list [list $q {*}$small] [list vdd {*}$small] \
            [list both_b {*}$small] [list vdd {*}$small]]
        set drain [list [expr {$nmos - 0.57}] [expr {$nmos - 0.07}]]
        set source [list [expr {$base + 0.07}] [expr {$base + 0.91}]]
        set strips {}
        foreach net [list $q_stack $q $q_stack $q $q_stack vss $q_stack vss $q_stack] {
            lappend strips [list $net {*}[expr {$net eq $q ? $drain : $source}]]
        }
        layout_fingers n 0 $base 2.0 $strips
        set source [list [expr {$base + 0.07}] [expr {$base + 0.57}]]
        layout_fingers n 9 $base 1.2 [list [list vss {*}$source] [list $c2_stack {*}$source]]
        layout_fingers n 11 $base 1.2 [list [list $c1_stack {*}$source] \
            [list both_b [expr {$base + 0.07}] [expr {$base + 1.13}]]]
        set ends [list [expr {$pair + 0.07}] [expr {$pair + 0.57}]]
        layout_fingers n 0 $pair 1.0 [list [list tail {*}$ends] [list $drain_top {*}$ends]]

        # OUTPUT
        foreach k {1 3} {layout_wire m1 $k [expr {$nmos - 0.62}] [expr {$pmos + 0.62}]}
        layout_wire m1 5 [expr {$nmos + 0.14}] [expr {$pmos + 0.58}]
        layout_bar m1 -0.13 [expr {[layout_strip 5] + 0.08}] $link 0.08
        layout_via [layout_strip 3] [expr {$pmos + 0.32}] v v
        layout_riser $q [layout_strip 3] [expr {$pmos + 0.32}] $ceiling

        # SUPPLIES AND STACK
        foreach k {0 2 4} {layout_wire m1 $k [expr {$top - 0.96}] [expr {$ceiling - 0.3}]}
        foreach k {6 8} {layout_wire m1 $k [expr {$pmos + 0.58}] [expr {$ceiling - 0.3}]}
        foreach k {5 7 9} {layout_wire m1 $k 0.3 [expr {$base + 0.96}]}
        foreach k {0 2 4 6 8} {
            layout_wire m1 $k [expr {$base - 0.15}] [expr {$base + 0.96}]
            layout_via [layout_strip $k] [expr {$base - 0.15}] v h
        }
        layout_bar m2 [expr {[layout_strip 0] - 0.145}] [expr {[layout_strip 8] + 0.145}] [expr {$base - 0.15}] 0.1
        layout_wire m1 7 [expr {$pmos + 0.58}] $jumper
        layout_wire m1 12 [expr {$base + 1.18}] $jumper
        foreach k {7 12} {layout_via [layout_strip $k] $jumper v h}
        layout_bar m2 [expr {[layout_strip 7] - 0.145}] [expr {[layout_strip 12] + 0.145}] $jumper 0.1

        # STUBS
        set stubs [list tail 0 $pair $drain_top 1 $pair $c2_stack 10 $base $c1_stack 11 $base both_b 12 $base]
        foreach {net k y} $stubs {
            lappend layout_row_p(stubs) [list $net [expr {$flip * [layout_strip $k]}] [expr {$y + 0.02}]]
        }
        lappend layout_row_p(stubs) [list $in_top [expr {$flip * $pin}] [expr {$base - 0.215}]]
    }
    set layout(flip) 1
    layout_box ndiff -0.105 $pair 0.105 [expr {$pair + 1.0}]
    set keepouts [list [list -0.92 0.92 [expr {$pair - 0.35}]] [list -7.0 7.0 [expr {$base - 0.45}]]]
    list $keepouts [expr {$pmos - 0.46}]
}

proc kazrace_arbiter_plan {} {
    dict create ports {in_top in_bottom arbiter_clock main q qb vdd vss} twins {
        in_top in_bottom in_bottom in_top q qb qb q q_stack qb_stack c1_stack c2_stack c2_stack c1_stack
        drain_top drain_bottom sense_top sense_bottom sense_bottom sense_top
        hold_top hold_bottom hold_bottom hold_top hold_top_stack hold_bottom_stack main_dummy main
    } start 6.8 centre kazrace_arbiter_centre depth 6.77 n {
        {pin in_top}
        {align pins}
        {pin -}
        {pin -}
        {{xkn xkn_twin} nmos 0.5 0.13 1 {arbiter_clock vss} both_b}
        {{xstail xstail_twin} nmos 1.5 0.13 1 {tail vss} arbiter_clock}
        {{xsnt xsnb} nmos 1.5 0.13 1 {sense_top drain_top} sense_bottom}
        {{xhtn xhbn} nmos 1 0.13 1 {hold_top hold_top_stack} sense_top}
        {{xhtm xhbm} nmos 1 0.13 1 {hold_top_stack vss} hold_bottom}
        {{xodn xomn} nmos 1 0.13 1 {main_dummy vss} hold_top}
    } p {
        {pin -}
        {align pins}
        {pin arbiter_clock}
        {pin main_dummy}
        {{xkp xkp_twin} pmos 0.75 0.13 1 {arbiter_clock vdd} both_b}
        {{xsdt xsdb} pmos 0.3 0.13 1 {drain_top vdd} arbiter_clock}
        {{xsrt xsrb} pmos 0.3 0.13 1 {sense_top vdd} arbiter_clock}
        {{xspt xspb} pmos 1 0.13 1 {sense_top vdd} sense_bottom}
        {{xhtp xhbp} pmos 0.8 0.13 1 {hold_top vdd} sense_top}
        {{xhtf xhbf} pmos 0.8 0.13 1 {hold_top vdd} hold_bottom}
        {{xodp xomp} pmos 1.5 0.13 1 {main_dummy vdd} hold_top}
    } left {n {} p {}} right {n {} p {}} tracks {
        {hold_top_stack hold_bottom_stack} {main_dummy main} c1_stack {twist hold_top hold_bottom}
        c2_stack {twist sense_top sense_bottom} {in_top in_bottom} arbiter_clock tail both_b
        {drain_top drain_bottom}
    }
}

proc kazrace_arbiter_draw {{folder build/layout}} {
    layout_cell kazrace_arbiter [kazrace_arbiter_plan] [list [kazrace_shadow_plan]] $folder
}

# KAZRACE_SHADOW
# The input pair sits at the bottom edge, its gates straight above the q and qb pins, q on
# the left, so that the sampler's bottom side is drawn on the left. The chains run inwards,
# so that each stage's output meets the next stage's gate loop.

proc kazrace_shadow_centre {pin top ceiling} {
    global layout layout_row_n
    set base $layout_row_n(edge)
    set gate [expr {$base - 0.22}]
    set ends [list [expr {$base + 0.43}] [expr {$base + 0.93}]]
    foreach twin {0 1} flip {-1 1} {
        set layout(flip) $flip
        set x [layout_strip 3]
        set drain [layout_twin drain_bottom $twin]

        # INPUT PAIR
        layout_poly 3 [expr {$gate - 0.15}] [expr {$base + 1.18}]
        layout_fingers n 2.5 $base 1.0 [list [list tail {*}$ends] [list $drain {*}$ends]]
        foreach net [list tail $drain] k {2.5 3.5} {
            lappend layout_row_n(stubs) [list $net [expr {$flip * [layout_strip $k]}] [expr {$base + 0.98}]]
        }

        # GATE PIN
        # Metal1 grows along the rail to its minimum area.
        layout_gate_contact $x $gate
        layout_via $x $gate h v
        layout_bar m1 [expr {$x - 0.225}] [expr {$x + 0.225}] $gate 0.105
        layout_riser [layout_twin q $twin] $x $gate 0
    }
    set layout(flip) 1
    list {} {}
}

proc kazrace_shadow_plan {} {
    dict create ports {arbiter_clock q qb main shadow flag response done vdd vss} twins {
        q qb qb q drain_top drain_bottom drain_bottom drain_top sense_top sense_bottom sense_bottom sense_top
        hold_top hold_bottom hold_bottom hold_top hold_top_stack hold_bottom_stack
        hold_bottom_stack hold_top_stack shadow_b shadow shadow shadow_b e1_stack e2_stack
    } start 2.6 centre kazrace_shadow_centre depth 0 n {
        {{xstail xstail_twin} nmos 1.5 0.13 1 {tail vss} shadow_clock}
        {{xsnb xsnt} nmos 1.5 0.13 1 {sense_bottom drain_bottom} sense_top}
        {align pins}
        {pin arbiter_clock}
        {pin {- main}}
        {align sampler}
        {{xhbn xhtn} nmos 1 0.13 1 {hold_bottom hold_bottom_stack} sense_bottom}
        {{xhbm xhtm} nmos 1 0.13 1 {hold_bottom_stack vss} hold_top}
        {{xosn xobn} nmos 1 0.13 1 {shadow vss} hold_bottom}
        {align decision}
        {{xe1nt xe2nb} nmos 0.3 0.13 1 {decided e1_stack} sense_top}
        {{xe1nb xe2nt} nmos 0.3 0.13 1 {vss e1_stack} sense_bottom}
        {{xd6n xd6n_twin} nmos 0.5 0.13 1 {shadow_clock vss} delay5}
    } p {
        {{xsdb xsdt} pmos 0.3 0.13 1 {vdd drain_bottom} shadow_clock}
        {{xsrb xsrt} pmos 0.3 0.13 1 {sense_bottom vdd} shadow_clock}
        {{xspb xspt} pmos 1 0.13 1 {sense_bottom vdd} sense_top}
        {align pins}
        {align sampler}
        {{xhbp xhtp} pmos 0.8 0.13 1 {hold_bottom vdd} sense_bottom}
        {{xhbf xhtf} pmos 0.8 0.13 1 {hold_bottom vdd} hold_top}
        {{xosp xobp} pmos 1.5 0.13 1 {shadow vdd} hold_bottom}
        {pin shadow}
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
        {twist hold_top hold_bottom} main {twist sense_top sense_bottom} decided
        shadow_clock delay5 arbiter_clock {settle8 main_b} {done_b flag_b} {done response_b}
        shadow_b shadow flag response
        {flag_pull response_pull}
    }
}

proc kazrace_shadow_draw {{folder build/layout}} {
    layout_cell kazrace_shadow [kazrace_shadow_plan] [list [kazrace_arbiter_plan]] $folder
}
