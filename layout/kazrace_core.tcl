set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off

# SHARED PROCEDURES
array set layout {flip 1 pitch 0.42 row_gap 0.3 ports {} twins {}}
set devices [dict create]

# Mirrored box in um
proc layout_box {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 * $::layout(flip)}]
    set x2 [expr {$x2 * $::layout(flip)}]
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire
proc layout_line {layer x1 y1 x2 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        layout_box $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        layout_box $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Via of a level, endcaps along x (h) or y (v) on each metal. The kit's via1_draw refuses a
# 0.2 um box by rounding, so the cut and both enclosures are painted here.
proc layout_via {x y lower upper {level 1}} {
    lassign [lindex {{} {via1 m1 m2} {via2 m2 m3} {via3 m3 m4}} $level] cut bottom top
    foreach layer [list $bottom $top] dir [list $lower $upper] inner [list [expr {$level == 1 ? 0.105 : 0.1}] 0.1] {
        if {$dir eq "h"} {
            layout_box $layer [expr {$x - 0.145}] [expr {$y - $inner}] [expr {$x + 0.145}] [expr {$y + $inner}]
        } else {
            layout_box $layer [expr {$x - $inner}] [expr {$y - 0.145}] [expr {$x + $inner}] [expr {$y + 0.145}]
        }
    }
    layout_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 on minimum Metal2
proc layout_via2 {x y} {
    layout_box m2 [expr {$x - 0.1}] [expr {$y - 0.365}] [expr {$x + 0.1}] [expr {$y + 0.365}]
    layout_via $x $y v v 2
}

proc layout_stack {x y} {
    layout_via $x $y h v
    layout_via2 $x $y
}

proc layout_label {net layer x1 y1 x2 y2} {
    layout_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# Riser with its edge pin
proc layout_riser {net x y edge {layer m2}} {
    layout_box $layer [expr {$x - 0.1}] $y [expr {$x + 0.1}] $edge
    if {$net in $::layout(ports)} {
        layout_label $net $layer [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + ($y > $edge ? 0.5 : -0.5)}]
    }
}

# Taps along a rail
proc layout_tap {net x1 x2 y} {
    lassign [expr {$net eq "vss" ? {psubdiff 0.2} : {nsubdiff 0.24}}] diff inset
    layout_box $diff [expr {$x1 + $inset}] [expr {$y - 0.15}] [expr {$x2 - $inset}] [expr {$y + 0.15}]
    layout_box ${diff}cont [expr {$x1 + $inset + 0.07}] [expr {$y - 0.08}] [expr {$x2 - $inset - 0.07}] [expr {$y + 0.08}]
}

proc layout_twin {net twin} {
    set mark [string index $net 0]
    if {$mark in {^ _}} {return $mark[layout_twin [string range $net 1 end] $twin]}
    if {$twin && [dict exists $::layout(twins) $net]} {return [dict get $::layout(twins) $net]}
    return $net
}

# Poly contact
proc layout_gate_contact {x y {dir h}} {
    layout_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    layout_box polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    lassign [expr {$dir eq "h" ? {0.13 0.08} : {0.08 0.13}}] dx dy
    layout_box m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Generated device, one per size
proc layout_device {type w l {nf 1}} {
    global devices
    set key "$type $w $l $nf"
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            guard 0 viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $devices $key]
}

# Instance at its origin
proc layout_place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {round($x / 0.005)}]i [expr {round($y / 0.005)}]i
}

# New cell
proc layout_open {cell ports twins} {
    cellname create $cell
    load $cell
    set ::layout(ports) $ports
    set ::layout(twins) {}
    foreach {a b} $twins {dict set ::layout(twins) $a $b; dict set ::layout(twins) $b $a}
    set ::layout(flip) 1
}

# Supply straps at both ends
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

# Tracks through their points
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

# Column offsets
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

# One side of a block: columns {kind x n p feed wn wp l low} and diffusion {kind x1 x2 w}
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

# Row from y0; returns its top, track heights and points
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
    layout_tap vss $x1 $x2 [expr {$y0 + 0.4}]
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

# Top vdd rail and well
proc layout_rail {x1 x2 top well} {
    layout_box nwell $x1 $well $x2 $top
    layout_label vdd m1 $x1 [expr {$top - 0.6}] $x2 $top
    layout_tap vdd $x1 $x2 [expr {$top - 0.39}]
}

# CENTRE BLOCK PROCEDURES

# Strip positions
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
    # latch and pair edges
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
            layout_line poly [expr {[layout_strip 0.5] - 0.065}] $y [expr {[layout_strip 3.5] + 0.065}] $y 0.13
        }
        layout_line poly -0.15 $bar [layout_strip 0.5] $bar 0.13
        layout_gate_contact 0 $bar
        foreach k {4.5 9.5 11.5} end [list $nmos [expr {$base + 1.2}] [expr {$base + 1.2}]] {
            layout_poly $k [expr {$base - 0.2}] [expr {$end + 0.18}]
        }
        foreach k {5.5 6.5 7.5} {layout_poly $k [expr {$base - 0.2}] [expr {$pmos + 0.78}]}
        layout_line poly [expr {[layout_strip 4.5] - 0.065}] [expr {$base - 0.135}] [expr {$pin + 0.15}] [expr {$base - 0.135}] 0.13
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
        layout_line m1 -0.13 $link [expr {[layout_strip 5] + 0.08}] $link 0.16
        layout_via [layout_strip 3] [expr {$pmos + 0.32}] v v
        layout_riser $q [layout_strip 3] [expr {$pmos + 0.32}] $ceiling

        # SUPPLIES AND STACK
        foreach k {0 2 4} {layout_wire m1 $k [expr {$top - 0.96}] [expr {$ceiling - 0.3}]}
        foreach k {6 8} {layout_wire m1 $k [expr {$pmos + 0.58}] [expr {$ceiling - 0.3}]}
        foreach k {5 7 9} {layout_wire m1 $k [expr {$base - 0.68}] [expr {$base + 0.96}]}
        layout_box m1 [expr {[layout_strip 7] - 0.145}] [expr {$base - 0.955}] [expr {[layout_strip 7] + 0.145}] [expr {$base - 0.6}]
        layout_line m1 [expr {[layout_strip 5] - 0.08}] [expr {$base - 0.6}] [expr {[layout_strip 9] + 0.08}] [expr {$base - 0.6}] 0.16
        layout_stack [layout_strip 7] [expr {$base - 0.85}]
        layout_box m3 [expr {[layout_strip 7] - 0.1}] 0.3 [expr {[layout_strip 7] + 0.1}] [expr {$base - 0.85}]
        layout_stack [layout_strip 7] 0.3
        foreach k {0 2 4 6 8} {
            layout_wire m1 $k [expr {$base - 0.15}] [expr {$base + 0.96}]
            layout_via [layout_strip $k] [expr {$base - 0.15}] v h
        }
        layout_line m2 [expr {[layout_strip 0] - 0.145}] [expr {$base - 0.15}] [expr {[layout_strip 8] + 0.145}] [expr {$base - 0.15}] 0.2
        layout_wire m1 7 [expr {$pmos + 0.58}] $jumper
        layout_wire m1 12 [expr {$base + 1.18}] $jumper
        foreach k {7 12} {layout_via [layout_strip $k] $jumper v h}
        layout_line m2 [expr {[layout_strip 7] - 0.145}] $jumper [expr {[layout_strip 12] + 0.145}] $jumper 0.2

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
        layout_line m1 [expr {$pin - 0.145}] [expr {$base - 0.135}] [expr {$pin + 0.3}] [expr {$base - 0.135}] 0.21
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

# Row below the latch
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

proc kazrace_arbiter_draw {} {
    global layout
    layout_open kazrace_arbiter {in_top in_bottom arbiter_clock main q qb vdd vss} {
        in_top in_bottom q qb q_stack qb_stack c1_stack c2_stack drain_top drain_bottom
        sense_top sense_bottom hold_top hold_bottom hold_top_stack hold_bottom_stack main_dummy main
    }
    set edge 9.5
    lassign [layout_row 0 -$edge $edge 0 {*}[kazrace_arbiter_row]] floor heights points
    # pair above the crossing poly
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
        {t delay3 delay3} {g delay2 delay2 0.3 0.45} {t vss vdd} {g delay3 delay3 0.3 0.45} {t delay4 delay4}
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

proc kazrace_shadow_draw {} {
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
}

# INJECTOR UNIT ROWS
# Each row holds the units of one side, so that neither path end runs beside the other. A side's
# units fill two rows, the first with bits 0 and 1 and half of each other bit, the second with the
# other halves, every bit centred on x = 0. Every unit is drawn alike, not mirrored, so that each
# capacitor node faces the node strip of the unit beside it and no other capacitor node: facing
# capacitor nodes made a step depend on the other bits set, by up to 1.1 ps at slow and 85 C. The
# bottom side's rows are the top side's mirrored, so that both path ends cross the rows alike.
# The drains meet on Metal2, which sees less of the gate contacts and of the next capacitor node
# than a Metal1 strip beside them, and the node bus runs on Metal2 between the switches. The code
# buses lie beyond the switches, drawn with the core since each reaches out to its side's drivers
# only as far as its units; bit 0, the shortest, runs nearest the node bus.
set pitch 1.62
set columns 9
set row_edge [expr {($columns + 0.5) * $pitch}]
set cap_size 0.25
# The generator's contacts for a gate under 0.3 um: gate contacts from 0.29 um off centre,
# source and drain contacts reaching 0.475 um out.
set cap_geometry {pad 0.29 outer 0.475}
set unit_y {vss 0.17 cap 2.33 nmos 3.6 node 4.265 pmos 4.93 well 4.25 vdd 8.305}
# bits by distance, - dummy
set row_bits {first {0 4 3 4 1 4 3 4 2 -} second {- 4 3 4 2 4 3 4 - -}}

proc code_bus {bus bit} {
    global unit_y
    if {$bus eq "true"} {
        return [expr {[dict get $unit_y nmos] - 1.2 - 0.42 * $bit}]
    }
    return [expr {[dict get $unit_y pmos] + 1.2 + 0.42 * $bit}]
}

# Reach of a code bus
proc code_reach {row bus bit} {
    global pitch
    set reach 0
    foreach unit [dict get $::row_bits $row] distance [lsearch -all [dict get $::row_bits $row] *] {
        if {$unit ne $bit} continue
        set x [expr {$distance * $pitch + ($bus eq "true" ? $pitch / 2.0 : 0)}]
        set reach [expr {max($reach, $x + 0.145)}]
    }
    return $reach
}

proc injector_rail {net x1 x2 y} {
    layout_box m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    layout_tap $net $x1 $x2 $y
    if {$net eq "vdd"} { layout_box nwell $x1 [expr {$y - 0.55}] $x2 [expr {$y + 0.55}] }
}

# generator finger positions
proc contact_x {nf i} { return [expr {($i - $nf / 2.0) * 0.51}] }
proc gate_x {nf j} { return [expr {($j + 0.5 - $nf / 2.0) * 0.51}] }

proc row_has {row bit} {
    return [expr {$bit in [dict get $::row_bits $row]}]
}

proc unit_row {row} {
    global pitch columns row_edge cap_size cap_geometry unit_y row_bits
    dict with unit_y {}
    set nmos_cell [layout_device sg13_lv_nmos 0.3 0.13]
    set pmos_cell [layout_device sg13_lv_pmos 0.3 0.13]
    set cap_cell [layout_device sg13_lv_nmos $cap_size $cap_size]
    set cap_pad [dict get $cap_geometry pad]
    set cap_outer [dict get $cap_geometry outer]
    set cap_top [expr {$cap + $cap_pad}]

    injector_rail vss -$row_edge $row_edge $vss
    injector_rail vdd -$row_edge $row_edge $vdd
    layout_box nwell -$row_edge $well $row_edge $vdd

    set node_low 0
    set node_high 0
    for {set column -$columns} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set bit [lindex [dict get $row_bits $row] [expr {abs($column)}]]
        layout_place $nmos_cell $x $nmos
        layout_place $pmos_cell $x $pmos
        layout_place $cap_cell $x $cap

        # capacitor and spare pad
        foreach side {-1 1} {
            layout_box m1 [expr {$x + $side * ($cap_outer - 0.16)}] [expr {$cap + 0.08}] [expr {$x + $side * $cap_outer}] $vss
        }
        layout_box m1 [expr {$x - 0.13}] [expr {$cap - $cap_pad - 0.35}] [expr {$x + 0.13}] [expr {$cap - $cap_pad}]

        # spare gate pads
        layout_box m1 [expr {$x - 0.16}] [expr {$nmos + 0.29}] [expr {$x + 0.16}] [expr {$nmos + 0.575}]
        layout_box m1 [expr {$x - 0.16}] [expr {$pmos - 0.575}] [expr {$x + 0.16}] [expr {$pmos - 0.29}]

        if {$bit eq "-"} {
            # dummy on its rails
            layout_box m1 [expr {$x - 0.385}] [expr {$nmos - 0.08}] [expr {$x + 0.385}] [expr {$nmos + 0.575}]
            layout_box m1 [expr {$x + $cap_outer - 0.16}] [expr {$cap + 0.08}] [expr {$x + 0.5}] [expr {$nmos + 0.08}]
            layout_box m1 [expr {$x - 0.13}] $cap_top [expr {$x + 0.5}] [expr {$cap_top + 0.16}]
            layout_box m1 [expr {$x - 0.13}] [expr {$nmos - 0.45}] [expr {$x + 0.5}] [expr {$nmos - 0.29}]
            layout_box m1 [expr {$x - 0.5}] [expr {$pmos - 0.08}] [expr {$x - 0.34}] $vdd
            layout_box m1 [expr {$x + 0.34}] [expr {$pmos - 0.08}] [expr {$x + 0.5}] $vdd
            layout_line m1 $x [expr {$pmos + 0.29}] $x $vdd
            continue
        }

        # capacitor node
        layout_box m1 [expr {$x - 0.5}] $cap_top [expr {$x - 0.34}] [expr {$pmos + 0.08}]
        layout_box m1 [expr {$x - 0.5}] $cap_top [expr {$x + 0.13}] [expr {$cap_top + 0.16}]

        # drains joined on Metal2
        foreach y [list $nmos $pmos] {
            layout_via [expr {$x + 0.255}] $y h h
            layout_box m1 [expr {$x + 0.255}] [expr {$y - 0.105}] [expr {$x + 0.55}] [expr {$y + 0.105}]
        }
        layout_line m2 [expr {$x + 0.4}] [expr {$nmos - 0.1}] [expr {$x + 0.4}] [expr {$pmos + 0.1}] 0.2
        set node_low [expr {min($node_low, $x + 0.11)}]
        set node_high [expr {max($node_high, $x + 0.5)}]

        # gates onto the code buses
        set low [code_bus true $bit]
        set high [code_bus complement $bit]
        set aside [expr {$x + $pitch / 2.0}]
        layout_box m1 [expr {$x - 0.13}] [expr {$cap_top + 0.34}] [expr {$x + 0.13}] [expr {$nmos - 0.29}]
        layout_box m1 [expr {$x - 0.13}] [expr {$cap_top + 0.34}] [expr {$aside + 0.105}] [expr {$cap_top + 0.5}]
        layout_line m1 $aside [expr {$low - 0.145}] $aside [expr {$cap_top + 0.5}] 0.21
        layout_via $aside $low v h
        layout_line m1 $x [expr {$pmos + 0.29}] $x [expr {$high + 0.145}] 0.26
        layout_via $x $high v h
    }

    layout_line m2 $node_low $node $node_high $node 0.2
}

# CODE DRIVERS
# One side's drivers, from x = 0 outward: for each bit an inverter to the complement and one
# back to the true code. Inputs enter at the bottom edge, outputs leave at the top edge, all on
# Metal2. A single-finger device has its drain on the output side.
set driver_sizes {{2.4 3.6 1} {2.4 3.6 1} {2.4 3.6 1} {2.4 3.6 2} {2.4 3.6 2}}
set driver_y {vss 0.17 nmos 2.07 pmos 6.0 well 3.75 vdd 8.49 top 9.04 middle 3.735}

proc inverter {x n_width p_width nf} {
    global driver_y
    dict with driver_y {}
    layout_place [layout_device sg13_lv_nmos $n_width 0.13 $nf] $x $nmos
    layout_place [layout_device sg13_lv_pmos $p_width 0.13 $nf] $x $pmos
    set first [expr {$x + [contact_x $nf 0]}]
    set last [expr {$x + [contact_x $nf $nf]}]
    set gate_first [expr {$x + [gate_x $nf 0]}]
    set gate_last [expr {$x + [gate_x $nf [expr {$nf - 1}]]}]
    set input [expr {$first - 0.5}]
    set output [expr {$last + 0.5}]
    set n_pad [expr {$n_width / 2.0 + 0.14}]
    set p_pad [expr {$p_width / 2.0 + 0.14}]

    # gate contacts joined
    set reach [expr {$nf == 1 ? 0.3 : 0.13}]
    foreach {y_low y_high} [list [expr {$nmos + $n_pad}] [expr {$nmos + $n_pad + 0.16}] \
                                [expr {$nmos - $n_pad - 0.16}] [expr {$nmos - $n_pad}] \
                                [expr {$pmos - $p_pad - 0.16}] [expr {$pmos - $p_pad}] \
                                [expr {$pmos + $p_pad}] [expr {$pmos + $p_pad + 0.16}]] {
        layout_box m1 [expr {$gate_first - $reach}] $y_low [expr {$gate_last + $reach}] $y_high
    }
    layout_box m1 [expr {$input - 0.105}] [expr {$nmos + $n_pad}] [expr {$gate_first + 0.08}] [expr {$pmos - $p_pad}]

    # sources and drains
    foreach {device centre width rail away} [list n $nmos $n_width $vss -1 p $pmos $p_width $vdd 1] {
        set inset [expr {$width / 2.0 - 0.215}]
        set direction [expr {$width < 0.5 ? "h" : "v"}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$x + [contact_x $nf $i]}]
            if {$width < 0.5} {
                set side [expr {$i ? 1 : -1}]
                layout_box m1 $cx [expr {$centre - 0.105}] [expr {$cx + $side * 0.4}] [expr {$centre + 0.105}]
            }
            if {($i + $nf) % 2} {
                set y [expr {$nf == 1 ? $centre : $centre + $away * $inset}]
                layout_via $cx $y $direction v
                layout_via $cx $rail v v
                layout_line m2 $cx $y $cx $rail 0.2
            } else {
                set y [expr {$nf == 1 ? $centre : $centre - $away * $inset}]
                layout_via $cx $y $direction h
                layout_line m2 $cx $y $output $y 0.2
                set drain_$device $y
            }
        }
    }
    layout_line m2 $output [expr {$drain_n - 0.1}] $output $top 0.2
    layout_via $input $middle v h
    return [list $input $output]
}

# Driver row, returns its length
proc drivers {} {
    global driver_y driver_sizes driver_pins
    dict with driver_y {}
    set x 0.3
    foreach size $driver_sizes bit {0 1 2 3 4} {
        lassign $size n_width p_width nf
        set half [expr {$nf * 0.255 + 0.7}]
        lassign [inverter [expr {$x + $half}] $n_width $p_width $nf] code_in complement
        lassign [inverter [expr {$x + 3 * $half + 0.3}] $n_width $p_width $nf] link true
        layout_line m2 $code_in 0 $code_in $middle 0.2
        layout_line m2 $complement $middle $link $middle 0.2
        foreach {name x_pin} [list code$bit $code_in code${bit}_b $complement code${bit}_t $true] {
            dict set driver_pins $name $x_pin
        }
        set x [expr {$x + 4 * $half + 0.8}]
    }
    injector_rail vss 0 $x $vss
    injector_rail vdd 0 $x $vdd
    layout_box nwell 0 $well $x $vdd
    return $x
}

# CELL LABELS
# Labels as {name layer x1 y1 x2 y2}
proc cell_labels {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    select clear
    box values {*}[lmap value $bounds {format %.3fum $value}]
    select area labels
    set found {}
    foreach name [setlabel text] corners [setlabel box] {
        set entry [list $name {*}$corners]
        if {$entry ni $found} { lappend found $entry }
    }
    set labels {}
    foreach entry $found {
        lassign $entry name x1 y1 x2 y2
        select clear
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
        select area labels
        lappend labels [list $name [lindex [setlabel layer] 0] $x1 $y1 $x2 $y2]
    }
    select clear
    return $labels
}

proc cell_bounds {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    select clear
    return $bounds
}

proc cell_pin {labels name} {
    foreach entry $labels {
        if {[lindex $entry 0] eq $name} { return [lrange $entry 1 end] }
    }
    error "no label $name"
}

# Edge supply rails
proc edge_rails {labels bottom top} {
    set rails {}
    foreach entry $labels {
        lassign $entry name layer x1 y1 x2 y2
        if {$name in {vss vdd} && $layer eq "metal1" && (abs($y1 - $bottom) < 0.2 || abs($y2 - $top) < 0.2)} {
            lappend rails [list $name [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return [lsort -unique $rails]
}

# KAZRACE_CORE
# From the bottom: the injector rows, the arbiter with each side's code drivers beside it, and the
# shadow. The top side's units sit in the outer rows and the bottom side's in the inner ones,
# each side in one row upright and one flipped, so that both are centred on the array. Each path
# end rises on Metal3 from the bottom edge straight to its arbiter input and meets its own node
# buses on the way. The code lines come down on Metal3 beside the rows, well clear of the path
# ends, and the code buses reach out to them.
proc kazrace_core_draw {} {
    global unit_y driver_y driver_pins row_edge
    set arbiter [cell_labels kazrace_arbiter]
    set shadow [cell_labels kazrace_shadow]
    lassign [cell_bounds kazrace_arbiter] arbiter_left arbiter_bottom arbiter_right arbiter_top
    lassign [cell_bounds kazrace_shadow] shadow_left shadow_bottom shadow_right shadow_top
    set driver_length [lindex [cell_bounds kazrace_injector_drivers] 2]
    set ports {in_top in_bottom response flag done vdd vss}
    foreach side {top bottom} {
        for {set bit 0} {$bit < 5} {incr bit} { lappend ports inj_$side$bit }
    }
    layout_open kazrace_core $ports {}

    # ROWS
    # row, side, orientation; the bottom side's rows mirrored
    set pitch_rail [expr {[dict get $unit_y vdd] - [dict get $unit_y vss]}]
    set rows {}
    foreach {row side orient} {first top 0 second bottom 180 first bottom h second top v} {
        set rail [expr {[dict get $unit_y vss] + [llength $rows] * $pitch_rail}]
        set sense [expr {$orient in {v 180} ? -1 : 1}]
        set origin [expr {$rail - $sense * [dict get $unit_y [expr {$sense > 0 ? "vss" : "vdd"}]]}]
        layout_place kazrace_injector_$row 0 $origin $orient
        lappend rows [list $row $side $sense $origin]
    }
    set array_top [expr {[dict get $unit_y vss] * 2 + 4 * $pitch_rail}]

    # ARBITER AND SHADOW
    set arbiter_y [expr {$array_top + 0.3 - $arbiter_bottom}]
    set shadow_y [expr {$arbiter_y + $arbiter_top + 0.4 - $shadow_bottom}]
    layout_place kazrace_arbiter 0 $arbiter_y
    layout_place kazrace_shadow 0 $shadow_y

    # PATH ENDS
    foreach side {top bottom} {
        lassign [cell_pin $arbiter in_$side] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set end [expr {$arbiter_y + $y1}]
        layout_riser in_$side $x $end 0 m3
        if {$layer ne "metal3"} { layout_via $x [expr {$end + 0.25}] v v 2 }
        foreach entry $rows {
            lassign $entry row owner sense origin
            if {$owner eq $side} { layout_via $x [expr {$origin + $sense * [dict get $unit_y node]}] h v 2 }
        }
    }

    # ARBITER TO SHADOW
    # facing pins joined
    foreach entry $arbiter {
        lassign $entry name layer x1 y1 x2 y2
        if {abs($y2 - $arbiter_top) > 0.2 || $layer eq "metal1"} continue
        lassign [cell_pin $shadow $name] shadow_layer shadow_x1 - - shadow_y2
        if {abs($shadow_x1 - $x1) > 0.001 || $shadow_layer ne $layer} {
            error "$name leaves the arbiter at x = $x1 on $layer and enters the shadow at x = $shadow_x1 on $shadow_layer"
        }
        layout_box $layer $x1 [expr {$arbiter_y + $y1}] $x2 [expr {$shadow_y + $shadow_y2}]
    }
    foreach name {response flag done} {
        lassign [cell_pin $shadow $name] layer x1 y1 x2 y2
        layout_riser $name [expr {($x1 + $x2) / 2.0}] [expr {$shadow_y + $y1}] [expr {$shadow_y + $y2}] $layer
    }

    # CODE DRIVERS
    # beside the arbiter
    set arbiter_rails [edge_rails $arbiter $arbiter_bottom $arbiter_top]
    set arbiter_vss [lindex [lsearch -inline -index 0 $arbiter_rails vss] 1]
    set driver_x [expr {$row_edge + 0.5}]
    set driver_bottom [expr {$arbiter_y + $arbiter_vss - [dict get $driver_y vss]}]
    if {$driver_bottom + [dict get $driver_y top] > $arbiter_y + $arbiter_top - 1.0} {
        error "the code drivers do not fit beside the arbiter"
    }
    layout_place kazrace_injector_drivers -$driver_x $driver_bottom h
    layout_place kazrace_injector_drivers $driver_x $driver_bottom
    set pin_y [expr {$driver_bottom + [dict get $driver_y top] - 0.15}]
    foreach {side sign} {top -1 bottom 1} {
        for {set bit 0} {$bit < 5} {incr bit} {
            foreach {bus suffix} {true _t complement _b} {
                set x [expr {$sign * ($driver_x + [dict get $driver_pins code$bit$suffix])}]
                set low $pin_y
                foreach entry $rows {
                    lassign $entry row owner sense origin
                    if {$owner ne $side || ![row_has $row $bit]} continue
                    set y [expr {$origin + $sense * [code_bus $bus $bit]}]
                    layout_line m2 [expr {-$sign * [code_reach $row $bus $bit]}] $y $x $y 0.2
                    layout_via $x $y h v 2
                    set low [expr {min($low, $y)}]
                }
                layout_via $x $pin_y v v 2
                layout_line m3 $x $low $x $pin_y 0.2
            }
            set x [expr {$sign * ($driver_x + [dict get $driver_pins code$bit])}]
            set y [expr {$driver_bottom + 0.15}]
            layout_via $x $y v v 2
            layout_riser inj_$side$bit $x $y 0 m3
        }
    }

    # SUPPLIES
    # The arbiter and shadow join their inner rails themselves, so only their edge rails are led out.
    set rails {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend rails [expr {$k % 2 ? "vdd" : "vss"}] [expr {[dict get $unit_y vss] + $k * $pitch_rail}] -$row_edge $row_edge
    }
    set driver_end [expr {$driver_x + $driver_length}]
    lappend rails vdd [expr {$driver_bottom + [dict get $driver_y vdd]}] -$driver_end $driver_end
    foreach entry $arbiter_rails {
        lappend rails [lindex $entry 0] [expr {$arbiter_y + [lindex $entry 1]}] $arbiter_left $arbiter_right
    }
    foreach entry [edge_rails $shadow $shadow_bottom $shadow_top] {
        lappend rails [lindex $entry 0] [expr {$shadow_y + [lindex $entry 1]}] $shadow_left $shadow_right
    }
    set outer [expr {max($driver_end, -$shadow_left, $shadow_right) + 1.5}]
    set heights {vss {} vdd {}}
    foreach {net y left right} $rails {
        layout_box m1 -$outer [expr {$y - 0.15}] [expr {$left + 0.3}] [expr {$y + 0.15}]
        layout_box m1 [expr {$right - 0.3}] [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
        dict lappend heights $net $y
    }
    layout_straps -$outer $outer $heights
    foreach net {vss vdd} x [list [expr {0.3 - $outer}] [expr {0.9 - $outer}]] {
        set y [tcl::mathfunc::max {*}[dict get $heights $net]]
        layout_label $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# BUILD
kazrace_arbiter_draw
kazrace_shadow_draw
layout_open kazrace_injector_drivers {} {}
drivers
foreach row {first second} {
    layout_open kazrace_injector_$row {} {}
    unit_row $row
}
kazrace_core_draw
cellname delete (UNNAMED)
writeall force
gds write kazrace_core
quit -noprompt
