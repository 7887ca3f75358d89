# SHARED LAYOUT PROCEDURES

array set layout {flip 1 pitch 0.42 row_gap 0.3 ports {} twins {}}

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

# Via1 and via2 stacked, the Metal2 between them grown to its minimum area
proc layout_stack {x y} {
    layout_via $x $y h v
    layout_via2 $x $y
}

proc layout_via2 {x y} {
    layout_box m2 [expr {$x - 0.1}] [expr {$y - 0.365}] [expr {$x + 0.1}] [expr {$y + 0.365}]
    layout_box m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    layout_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc layout_label {net layer x1 y1 x2 y2} {
    layout_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# Vertical wire, a pin where it ends on a cell edge
proc layout_riser {net x y edge {layer m2}} {
    layout_box $layer [expr {$x - 0.1}] $y [expr {$x + 0.1}] $edge
    if {$net in $::layout(ports)} {
        layout_label $net $layer [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + ($y > $edge ? 0.5 : -0.5)}]
    }
}

proc layout_twin {net twin} {
    set mark [string index $net 0]
    if {$mark in {^ _}} {return $mark[layout_twin [string range $net 1 end] $twin]}
    if {$twin && [dict exists $::layout(twins) $net]} {return [dict get $::layout(twins) $net]}
    return $net
}

# Poly contact with Metal1 along x (h) or y (v)
proc layout_gate_contact {x y {dir h}} {
    layout_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout_box polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    lassign [expr {$dir eq "h" ? {0.13 0.08} : {0.08 0.13}}] dx dy
    layout_box m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# TRACKS
# A channel's tracks are Metal1 rows at the track pitch, each entry a list of nets that share
# one, or {twist a b ?SPAN?}, two rows SPAN pitches apart that a and b swap at x = 0: a crosses
# on Metal1 and b under it on poly. A crossing pair sees the same neighbours on both sides that
# way; a span of two keeps a pair that swings apart from coupling along its whole run.

# Track heights: net -> {left right}. A net shares its track with its twin unless the twin
# has one of its own.
proc layout_levels {y levels} {
    set heights {}
    foreach level $levels {
        if {[lindex $level 0] eq "twist"} {
            set span [expr {[llength $level] > 3 ? [lindex $level 3] : 1}]
            set upper [expr {$y + $span * $::layout(pitch)}]
            dict set heights [lindex $level 1] [list $y $upper]
            dict set heights [lindex $level 2] [list $upper $y]
            set y $upper
        } else {
            foreach net $level {
                set twin [layout_twin $net 1]
                dict set heights $net [list $y $y]
                if {[lsearch [concat {*}$levels] $twin] < 0} {dict set heights $twin [list $y $y]}
            }
        }
        set y [expr {$y + $::layout(pitch)}]
    }
    return $heights
}

proc layout_height {heights net x} {
    if {![dict exists $heights $net]} {error "net $net has no track"}
    lindex [dict get $heights $net] [expr {$x > 0}]
}

# Tracks through their points {net x half}, half the Metal1 half width there
proc layout_segments {heights points} {
    foreach point $points {
        lassign $point net x half
        set y [layout_height $heights $net $x]
        lassign [dict get $heights $net] left_y right_y
        lappend spans($net,$y,[expr {$left_y != $right_y && $x > 0}]) [expr {$x - $half}] [expr {$x + $half}]
    }
    set segments {}
    foreach key [lsort [array names spans]] {
        lassign [split $key ,] net y right
        lassign [dict get $heights $net] left_y right_y
        set xs [lsort -real $spans($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$left_y != $right_y} {
            set reach [expr {$left_y < $right_y ? 0.08 : -0.275}]
            if {$right} {set x1 [expr {min($x1, -$reach)}]} else {set x2 [expr {max($x2, $reach)}]}
            if {$left_y < $right_y && !$right} {layout_crossover $left_y $right_y}
        }
        set grow [expr {max(0, 0.6 - ($x2 - $x1)) / 2.0}]
        set x1 [expr {$x1 - $grow}]
        set x2 [expr {$x2 + $grow}]
        layout_box m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        foreach other $segments {
            lassign $other onet oy ox1 ox2
            if {$onet ne $net && $oy == $y && $x1 < $ox2 + 0.18 && $ox1 < $x2 + 0.18} {
                error "tracks of $net and $onet meet at y = $y"
            }
        }
        lappend segments [list $net $y $x1 $x2]
    }
}

proc layout_crossover {lower upper} {
    set mid [expr {($lower + $upper) / 2.0}]
    layout_box m1 -0.08 [expr {$lower - 0.08}] 0.08 [expr {$upper + 0.08}]
    foreach x {-0.355 0.355} y [list $upper $lower] {
        layout_gate_contact $x $y v
        layout_box poly [expr {$x - 0.065}] [expr {min($y, $mid) - 0.065}] [expr {$x + 0.065}] [expr {max($y, $mid) + 0.065}]
    }
    layout_box poly -0.355 [expr {$mid - 0.065}] 0.355 [expr {$mid + 0.065}]
}

# ROWS
# A row from y0 up: vss rail, nMOS, channel, pMOS, vdd rail. Its blocks are {X COLUMNS},
# drawn rightwards from X, or {mirror X COLUMNS}, drawn outwards from X on both sides of
# x = 0, the left side under the first of the twin names. Columns alternate between contact
# columns {t N P ?FEED?}, with the nets of the nMOS and pMOS contact, and gate columns
# {g N P WN WP ?L?}, with the gate nets and widths of the nMOS and pMOS; two contact columns
# in a row break the diffusion. A contact net - leaves the diffusion uncontacted. A feed ^NET,
# _NET or |NET runs on Metal2 from the track up, down or both ways out of the row, over an
# empty or supply contact; a pair of feeds holds one for each side, - for none. A gate _NET is contacted
# under its nMOS and led to the lower edge.

# One side of a block: columns {kind x n p feed wn wp l low} and diffusion {kind x1 x2 w}
# Column offsets from the first column
proc layout_offsets {items} {
    set at 0
    set previous_l -1
    set xs {}
    foreach item $items {
        set l [expr {[lindex $item 0] eq "g" ? ([llength $item] > 5 ? [lindex $item 5] : 0.13) : 0}]
        if {$previous_l >= 0} {
            set at [expr {$at + ($l == 0 && $previous_l == 0 ? 0.51 : 0.19 + ($l + $previous_l) / 2.0)}]
        }
        lappend xs $at
        set previous_l $l
    }
    return $xs
}

proc layout_side {items x0 sign twin columns_name devices_name} {
    upvar $columns_name columns $devices_name devices
    set xs [layout_offsets $items]
    set count [llength $items]
    set width {}
    foreach item $items {
        lassign $item kind n p wn wp
        lappend width [expr {$kind eq "g" ? [list [expr {$n eq "" ? 0 : $wn}] [expr {$p eq "" ? 0 : $wp}]] : {0 0}}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set x [expr {$x0 + $sign * [lindex $xs $i]}]
        if {[lindex $item 0] eq "g"} {
            lassign $item - n p wn wp
            set l [expr {[llength $item] > 5 ? [lindex $item 5] : 0.13}]
            foreach kind {n p} net [list $n $p] row {0 1} {
                if {$net eq ""} continue
                set w [lindex $width $i $row]
                set ends {}
                foreach side {-1 1} {
                    set neighbour [lindex $width [expr {$i + 2 * $side}] $row]
                    set reach [expr {$neighbour ne "" && $neighbour > 0 && $w > $neighbour ? 0.12 : 0.15}]
                    lappend ends [expr {$x0 + $sign * ([lindex $xs [expr {$i + $side}]] + $side * $reach)}]
                }
                lappend devices [list $kind {*}[lsort -real $ends] $w]
            }
            lappend columns [list g $x [layout_twin $n $twin] [layout_twin $p $twin] {} $wn $wp $l 0]
        } else {
            lassign $item - n p feed
            if {[llength $feed] == 2} {set feed [lindex $feed $twin]}
            if {$feed eq "-"} {set feed {}}
            set heights {}
            set low 0
            foreach row {0 1} {
                set sizes {}
                foreach side {-1 1} {
                    set w [lindex $width [expr {$i + $side}] $row]
                    if {$w ne "" && $w > 0} {lappend sizes $w}
                }
                lappend heights [expr {$sizes eq {} ? 0 : [tcl::mathfunc::min {*}$sizes]}]
            }
            foreach side {-1 1} {
                if {[string index [lindex $items [expr {$i + $side}] 1] 0] eq "_"} {set low 1}
            }
            lappend columns [list t $x [layout_twin $n $twin] [layout_twin $p $twin] \
                [layout_twin $feed $twin] {*}$heights 0 $low]
        }
    }
}

# Row from y0 between x1 and x2, the last one under the upper edge; returns its top, track
# heights and track points
proc layout_row {y0 x1 x2 last levels blocks} {
    set columns {}
    set devices {}
    foreach block $blocks {
        if {[lindex $block 0] eq "mirror"} {
            lassign $block - x items
            foreach sign {-1 1} twin {0 1} {layout_side $items [expr {$sign * $x}] $sign $twin columns devices}
        } else {
            lassign $block x items
            layout_side $items $x 1 0 columns devices
        }
    }
    foreach kind {n p} {set widest($kind) 0.49}
    foreach device $devices {
        lassign $device kind - - w
        set widest($kind) [expr {max($widest($kind), $w)}]
    }
    set yn [expr {$y0 + 1.12}]
    set low [expr {$yn + $widest(n) + 0.265}]
    set heights [layout_levels $low $levels]
    set high [expr {$low - $::layout(pitch)}]
    dict for {net pair} $heights {set high [tcl::mathfunc::max $high {*}$pair]}
    set yp [expr {$high + 0.265 + $widest(p)}]
    set top [expr {$yp + 1.12}]
    set ends [list $y0 [expr {$top + ($last ? 0 : $::layout(row_gap) / 2.0)}]]
    if {$y0 > 0} {lset ends 0 [expr {$y0 - $::layout(row_gap) / 2.0}]}
    set points {}

    # DIFFUSION
    foreach device $devices {
        lassign $device kind xa xb w
        if {$kind eq "n"} {layout_box ndiff $xa $yn $xb [expr {$yn + $w}]} else {layout_box pdiff $xa [expr {$yp - $w}] $xb $yp}
    }

    # GATES
    foreach column $columns {
        lassign $column kind x n p - wn wp l
        if {$kind ne "g"} continue
        set half [expr {$l / 2.0}]
        if {[string index $n 0] eq "_"} {
            set net [string range $n 1 end]
            set y [expr {$yn - 0.22}]
            layout_box poly [expr {$x - $half}] $y [expr {$x + $half}] [expr {$yn + $wn + 0.18}]
            layout_gate_contact $x $y
            layout_via $x $y h v
            layout_box m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
            layout_riser $net $x $y $y0
            set n {}
        }
        set spans {}
        if {$n ne "" && $n eq $p} {
            lappend spans $n [expr {$yn - 0.18}] [expr {$yp + 0.18}]
        } else {
            if {$n ne ""} {lappend spans $n [expr {$yn - 0.18}] [layout_height $heights $n $x]}
            if {$p ne ""} {lappend spans $p [layout_height $heights $p $x] [expr {$yp + 0.18}]}
        }
        foreach {net ya yb} $spans {
            set y [layout_height $heights $net $x]
            layout_box poly [expr {$x - $half}] $ya [expr {$x + $half}] $yb
            layout_gate_contact $x $y
            lappend points [list $net $x 0.13]
        }
        if {[llength $spans] == 6 && [lindex $spans 5] - [lindex $spans 2] < 0.48} {error "gates $n and $p meet at x = $x"}
    }

    # CONTACTS
    foreach column $columns {
        lassign $column kind x n p feed hn hp - low
        if {$kind ne "t"} continue
        array unset reach
        foreach net [list $n $p] h [list $hn $hp] sense {1 -1} edge [list $yn $yp] rail {vss vdd} {
            if {$net in {"" -}} continue
            set inner [expr {$edge + $sense * ($sense > 0 && $low ? 0.43 : 0.07)}]
            set outer [expr {$edge + $sense * ($h - 0.07)}]
            if {$sense * ($outer - $inner) < 0.155} {error "contact of $net at x = $x is too short"}
            layout_box [expr {$sense > 0 ? "ndiffc" : "pdiffc"}] [expr {$x - 0.08}] $inner [expr {$x + 0.08}] $outer
            if {$net eq $rail} {
                layout_box m1 [expr {$x - 0.08}] [expr {$outer + $sense * 0.05}] [expr {$x + 0.08}] \
                    [expr {$sense > 0 ? $y0 + 0.3 : $top - 0.3}]
                continue
            }
            set start [expr {$inner - $sense * 0.05}]
            set end [expr {$start + $sense * max(0.45, $sense * ($outer - $inner) + 0.1)}]
            layout_box m1 [expr {$x - 0.105}] $start [expr {$x + 0.105}] $end
            set via [expr {$end - $sense * 0.145}]
            layout_via $x $via v v
            lappend reach($net) $via
        }
        foreach net [list $n $p] {
            if {[info exists reach($net)] && [dict exists $heights $net]} {
                set y [layout_height $heights $net $x]
                layout_via $x $y h v
                lappend reach($net) $y
                lappend points [list $net $x 0.145]
            }
        }
        if {$feed ne ""} {
            set net [string range $feed 1 end]
            if {![info exists reach($net)]} {
                set track [layout_height $heights $net $x]
                layout_via $x $track h v
                lappend reach($net) $track
                lappend points [list $net $x 0.145]
            }
            foreach mark {_ ^} y $ends {
                if {[string index $feed 0] ni [list $mark |]} continue
                lappend reach($net) $y
                if {$y == 0 || $y == $top} {layout_riser $net $x [expr {$y == 0 ? 1 : $y - 1}] $y}
            }
        }
        foreach net [array names reach] {
            set ys [lsort -real $reach($net)]
            set ya [expr {[lindex $ys 0] - 0.145}]
            set yb [expr {[lindex $ys end] + 0.145}]
            set grow [expr {max(0, 0.73 - ($yb - $ya)) / 2.0}]
            layout_box m2 [expr {$x - 0.1}] [expr {$ya - $grow}] [expr {$x + 0.1}] [expr {$yb + $grow}]
        }
        if {[llength [array names reach]] == 2 && ![catch {
            set ya [layout_height $heights $n $x]
            set yb [layout_height $heights $p $x]
        }] && $yb - $ya < 0.5} {error "contacts of $n and $p meet at x = $x"}
    }

    # RAILS
    layout_label vss m1 $x1 $y0 $x2 [expr {$y0 + 0.6}]
    layout_box psubdiff [expr {$x1 + 0.2}] [expr {$y0 + 0.25}] [expr {$x2 - 0.2}] [expr {$y0 + 0.55}]
    layout_box psubdiffcont [expr {$x1 + 0.27}] [expr {$y0 + 0.32}] [expr {$x2 - 0.27}] [expr {$y0 + 0.48}]
    layout_rail $x1 $x2 $top [expr {$yp - $widest(p) - 0.31}]
    list $top $heights $points
}

# Tracks of a row with its taps {NET X Y END ?LAYER?}: Metal2, or Metal3 from a stacked via,
# from the track at X to height Y, ending in a via down (via), a pin (pin) or nothing (open)
proc layout_tracks {heights points taps} {
    foreach tap $taps {
        lassign $tap net x y end layer
        set track [layout_height $heights $net $x]
        lappend points [list $net $x 0.145]
        if {$layer eq "m3"} {layout_stack $x $track} else {layout_via $x $track h v}
        if {$end eq "via"} {layout_via $x $y v v}
        if {$end eq "pin"} {layout_riser $net $x $track $y} else {
            layout_box [expr {$layer eq "m3" ? "m3" : "m2"}] [expr {$x - 0.1}] [expr {min($y, $track)}] \
                [expr {$x + 0.1}] [expr {max($y, $track)}]
        }
    }
    layout_segments $heights $points
}

# vdd rail and taps under the top edge, the n well from well up
proc layout_rail {x1 x2 top well} {
    layout_box nwell $x1 $well $x2 $top
    layout_label vdd m1 $x1 [expr {$top - 0.6}] $x2 $top
    layout_box nsubdiff [expr {$x1 + 0.24}] [expr {$top - 0.54}] [expr {$x2 - 0.24}] [expr {$top - 0.24}]
    layout_box nsubdiffcont [expr {$x1 + 0.31}] [expr {$top - 0.47}] [expr {$x2 - 0.31}] [expr {$top - 0.31}]
}

# Supply straps on Metal2 at both ends, joining the rails at the heights given
proc layout_straps {x1 x2 rails} {
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] inward {1 -1} {
        set offset 0
        foreach {net ys} $rails {
            set xs [expr {$x + $inward * $offset}]
            set offset [expr {$offset + 0.6}]
            layout_box m2 [expr {$xs - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xs + 0.15}] [tcl::mathfunc::max {*}$ys]
            foreach y $ys {layout_via $xs $y v v}
        }
    }
}

# New cell with its ports and pairs of twin nets
proc layout_open {cell ports twins} {
    cellname create $cell
    load $cell
    set ::layout(ports) $ports
    set ::layout(twins) {}
    foreach {a b} $twins {dict set ::layout(twins) $a $b; dict set ::layout(twins) $b $a}
    set ::layout(flip) 1
}

proc layout_save {folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    writeall force
    cd $here
}

# CENTRE BLOCK PROCEDURES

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

# KAZRACE_ARBITER
# The NAND latch hangs from the top rail at the centre line: its pMOS in the row, its nMOS
# 0.92 um below and the main sampler's input pair under them. Each half carries its output
# on Metal1 along one row of the channel between them to the gate contact of the other half
# on the centre line, while its own gate contact sits on the other row, so that q and qb
# meet only at those two contacts. The completion gates share the latch input's poly beside
# the latch, so that each path end stays on its own side; c1_stack and c2_stack cross under
# the pair. The rest sits in one row below, the sampler at the centre line under the pair.

proc kazrace_arbiter_centre {pin top ceiling floor} {
    global layout
    # lower edge of the latch pMOS, upper and lower edges of its nMOS, lower edge of the pair
    set pmos [expr {$top - 2.5}]
    set nmos [expr {$pmos - 0.92}]
    set base [expr {$nmos - 2.0}]
    set pair [expr {$base - 1.35}]
    set jumper [expr {$pmos + 0.95}]
    set rows [list [expr {$pmos - 0.22}] [expr {$nmos + 0.22}]]
    set points {}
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
        foreach k {5 7 9} {layout_wire m1 $k [expr {$base - 0.68}] [expr {$base + 0.96}]}
        layout_box m1 [expr {[layout_strip 7] - 0.145}] [expr {$base - 0.955}] [expr {[layout_strip 7] + 0.145}] [expr {$base - 0.6}]
        layout_bar m1 [expr {[layout_strip 5] - 0.08}] [expr {[layout_strip 9] + 0.08}] [expr {$base - 0.6}] 0.08
        layout_stack [layout_strip 7] [expr {$base - 0.85}]
        layout_box m3 [expr {[layout_strip 7] - 0.1}] 0.3 [expr {[layout_strip 7] + 0.1}] [expr {$base - 0.85}]
        layout_stack [layout_strip 7] 0.3
        foreach k {0 2 4 6 8} {
            layout_wire m1 $k [expr {$base - 0.15}] [expr {$base + 0.96}]
            layout_via [layout_strip $k] [expr {$base - 0.15}] v h
        }
        layout_bar m2 [expr {[layout_strip 0] - 0.145}] [expr {[layout_strip 8] + 0.145}] [expr {$base - 0.15}] 0.1
        layout_wire m1 7 [expr {$pmos + 0.58}] $jumper
        layout_wire m1 12 [expr {$base + 1.18}] $jumper
        foreach k {7 12} {layout_via [layout_strip $k] $jumper v h}
        layout_bar m2 [expr {[layout_strip 7] - 0.145}] [expr {[layout_strip 12] + 0.145}] $jumper 0.1

        # LINKS DOWN
        # The pair's tail and drain leave on Metal2 for the row below, the stacks on Metal1
        # for the crossing under the pair. The path end runs to the lower edge on Metal3, clear
        # of both_b's Metal2 beside it, and the latch's sources reach the vss rail on Metal3.
        foreach k {0 1} {
            set x [layout_strip $k]
            layout_via $x [expr {$pair + 0.165}] v v
            layout_box m2 [expr {$x - 0.1}] $floor [expr {$x + 0.1}] [expr {$pair + 0.165}]
        }
        foreach net [list $c2_stack $c1_stack] k {10 11} {
            lappend points [list $net [expr {$flip * [layout_strip $k]}] 0.08 [expr {$base + 0.02}]]
        }
        layout_stack $pin [expr {$base - 0.135}]
        layout_bar m1 [expr {$pin - 0.145}] [expr {$pin + 0.3}] [expr {$base - 0.135}] 0.105
        layout_riser $in_top $pin [expr {$base - 0.135}] 0 m3
    }
    set layout(flip) 1
    layout_box ndiff -0.105 $pair 0.105 [expr {$pair + 1.0}]

    # CROSSING
    set heights [layout_levels [expr {$floor + 0.31}] {{twist c1_stack c2_stack}}]
    foreach point $points {
        lassign $point net x half y
        layout_box m1 [expr {$x - 0.08}] [layout_height $heights $net $x] [expr {$x + 0.08}] $y
    }
    layout_segments $heights [lmap point $points {lrange $point 0 2}]
    expr {$pmos - 0.46}
}

# Row below the latch, one side outwards from strip 0 under the pair
proc kazrace_arbiter_row {} {
    list {
        arbiter_clock {drain_top main_dummy} {twist sense_top sense_bottom} {twist hold_top hold_bottom 2} both_b
    } {{mirror 0.255 {
        {t tail {} ^tail}
        {g arbiter_clock {} 1.5 0}
        {t vss {} ^drain_top}
        {t drain_top vdd}
        {g sense_bottom sense_bottom 1.5 1}
        {t sense_top sense_top}
        {g {} arbiter_clock 0 0.3}
        {t {} vdd}
        {g {} arbiter_clock 0 0.3}
        {t {} drain_top}
        {t vss vdd}
        {g both_b both_b 0.5 0.75}
        {t arbiter_clock arbiter_clock}
        {t hold_top vdd}
        {g sense_top sense_top 1 0.8}
        {t - hold_top}
        {g hold_bottom hold_bottom 1 0.8}
        {t vss vdd}
        {g hold_top hold_top 1 1.5}
        {t main_dummy main_dummy}
    }}}
}

proc kazrace_arbiter_draw {{folder build/layout}} {
    global layout
    layout_open kazrace_arbiter {in_top in_bottom arbiter_clock main q qb vdd vss} {
        in_top in_bottom q qb q_stack qb_stack c1_stack c2_stack drain_top drain_bottom
        sense_top sense_bottom hold_top hold_bottom hold_top_stack hold_bottom_stack main_dummy main
    }
    set edge 9.5
    lassign [layout_row 0 -$edge $edge 0 {*}[kazrace_arbiter_row]] floor heights points
    # the pair clear of the crossing's poly under it
    set ceiling [expr {$floor + 8.71 + $layout(pitch)}]
    set base [expr {$ceiling - 6.54}]

    # PINS
    # main rises where the clock rises on the other side, so that both path ends see alike,
    # and turns out to its pin over the rail.
    set turn [expr {$ceiling - 0.4}]
    set taps [list [list arbiter_clock -7.55 $ceiling pin] [list main 7.55 $turn open]]
    foreach x {-6.375 6.375} {lappend taps [list both_b $x [expr {$base + 0.165}] via]}
    layout_tracks $heights $points $taps
    layout_box m2 7.45 [expr {$turn - 0.1}] 8.77 [expr {$turn + 0.1}]
    layout_riser main 8.67 $turn $ceiling

    # LATCH
    set well [kazrace_arbiter_centre 6.8 [expr {$ceiling - 1.12}] $ceiling $floor]
    layout_rail -$edge $edge $ceiling $well
    layout_straps -$edge $edge [list vdd [list [expr {$floor - 0.3}] [expr {$ceiling - 0.3}]]]
    layout_save $folder
}

# KAZRACE_SHADOW
# The input pair sits at the lower edge, its gates straight above the q and qb pins, q on
# the left, so that the sampler's bottom side is drawn on the left, and the sampler is mirrored
# as in the arbiter. The settle chain runs out to the left from the completion gates on the
# sampler's row, the done gate at its end beside the arbiter clock; the row above carries the
# delay line from there back to the centre line, where shadow_clock drops to the sampler, and
# the flag and output mux.

proc kazrace_shadow_rows {} {
    set sampler {mirror 0 {
        {t {} {} ^shadow_clock}
        {g {} {} 0 0}
        {t tail drain_bottom}
        {g shadow_clock shadow_clock 0.75 0.3}
        {t vss vdd}
        {g shadow_clock shadow_clock 0.75 0.3}
        {t tail sense_bottom}
        {g _q sense_top 1 1}
        {t drain_bottom vdd}
        {g sense_top {} 1.5 0}
        {t sense_bottom {}}
        {t hold_bottom vdd}
        {g sense_bottom sense_bottom 1 0.8}
        {t - hold_bottom}
        {g hold_top hold_top 1 0.8}
        {t vss vdd}
        {g hold_bottom hold_bottom 1 1.5}
        {t shadow shadow ^shadow}
        {t decided decided}
        {g sense_bottom sense_bottom 0.3 0.3}
        {t - vdd}
        {g sense_top sense_top 0.3 0.3}
        {t vss decided}
    }}
    set settle {}
    foreach {first input output last l} {
        settle1 decided settle1 settle2 0.13 settle3 settle2 settle3 settle4 0.13
        settle5 settle4 settle5 settle6 0.3 settle7 settle6 settle7 settle8 0.3
    } {
        lappend settle [list t $first $first] [list g $input $input 0.3 0.45 $l] {t vss vdd} \
            [list g $output $output 0.3 0.45 $l] [list t $last $last]
    }
    lappend settle {t done done ^done} {g done_b done_b 0.5 0.75} {t vss vdd} \
        {t vss done_b} {g settle8 settle8 0.45 0.45} {t - vdd} \
        {g arbiter_clock arbiter_clock 0.45 0.45} {t done_b done_b} {t {} {}} {t {} {} |arbiter_clock}
    set delay {
        {t {} {} _arbiter_clock}
        {t delay1 delay1} {g arbiter_clock arbiter_clock 0.3 0.45 0.3} {t vss vdd} {g delay1 delay1 0.3 0.45 0.3} {t delay2 delay2}
        {t delay3 delay3} {g delay2 delay2 0.3 0.45 0.3} {t vss vdd} {g delay3 delay3 0.3 0.45 0.3} {t delay4 delay4}
        {t delay5 delay5} {g delay4 delay4 0.3 0.45} {t vss vdd} {g delay5 delay5 0.5 0.75} {t shadow_clock shadow_clock}
        {g delay5 delay5 0.5 0.75} {t vss vdd}
    }
    set flag {
        {t vss vdd} {g main main 0.3 0.45} {t main_b main_b}
        {t vss flag_pull} {g shadow shadow 0.6 0.9} {t - vdd} {g main main 0.6 0.9} {t flag flag_pull}
        {g shadow_b shadow_b 0.6 0.9} {t - flag} {g main_b main_b 0.6 0.9} {t vss flag_pull}
        {t {} {} _shadow_b}
        {t vss vdd ^flag} {g flag flag 0.6 0.9} {t flag_b flag_b}
        {t vss response_pull} {g shadow shadow 1.2 1.8} {t - vdd} {g flag flag 1.2 1.8} {t response_b response_pull}
        {g flag_b flag_b 1.2 1.8} {t - response_b} {g main main 1.2 1.8} {t vss response_pull}
        {t {} {}}
        {t vss vdd} {g response_b response_b 0.5 0.75} {t response response ^response}
    }
    list [list {
        {tail settle1 settle3 settle5 settle7 arbiter_clock} {shadow_clock settle2 settle4 settle6 settle8}
        {drain_bottom done_b} {twist sense_bottom sense_top 2} {twist hold_bottom hold_top 2} decided
    } [list $sampler [list [expr {-7.55 - [lindex [layout_offsets $settle] end]}] $settle]]] [list {
        {delay1 delay3 delay5 main_b flag_b} {delay2 delay4 shadow_clock shadow_b response_b}
        {arbiter_clock flag} main shadow {flag_pull response_pull}
    } [list [list -7.55 $delay] [list 1.02 $flag]]]
}

proc kazrace_shadow_draw {{folder build/layout}} {
    global layout
    layout_open kazrace_shadow {arbiter_clock q qb main shadow flag response done vdd vss} {
        q qb drain_bottom drain_top sense_bottom sense_top hold_bottom hold_top
        hold_bottom_stack hold_top_stack shadow shadow_b e2_stack e1_stack
    }
    lassign {-18.8 11.3} x1 x2
    lassign [kazrace_shadow_rows] sampler above
    lassign [layout_row 0 $x1 $x2 0 {*}$sampler] middle heights points
    layout_tracks $heights $points {}
    set y0 [expr {$middle + $layout(row_gap)}]
    lassign [layout_row $y0 $x1 $x2 1 {*}$above] top heights points

    # SHADOW
    # shadow leaves the sampler's left side on Metal3, over the delay line, for its pin and the
    # flag gates.
    set over [expr {$top - 0.3}]
    layout_tracks $heights $points [list [list shadow_clock 0 [expr {$y0 - 0.15}] open] \
        [list main 8.67 0 pin] [list shadow 0.5 $over open m3]]
    layout_via2 -4.59 $middle
    layout_riser shadow -4.59 $middle $top m3
    lassign [lindex $sampler 1 1] start settle
    set column [lsearch -index 1 $settle done]
    layout_riser done [expr {$start + [lindex [layout_offsets $settle] $column]}] $middle $top
    layout_box m3 -4.69 [expr {$over - 0.1}] 0.6 [expr {$over + 0.1}]
    layout_straps $x1 $x2 [list vss [list 0.3 [expr {$y0 + 0.3}]] vdd [list [expr {$middle - 0.3}] [expr {$top - 0.3}]]]
    layout_save $folder
}
