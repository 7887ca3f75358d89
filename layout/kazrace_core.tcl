set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
set devices [dict create]
set driver_pins [dict create]

# DRAWING HELPERS
proc grid {value} { return [expr {round($value / 0.005)}] }

proc area {x1 y1 x2 y2} {
    box values [grid $x1]i [grid $y1]i [grid $x2]i [grid $y2]i
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.16}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# A cut of 0.19 um with 0.05 um of metal beyond it along each wire (v or h) and 0.01 um across.
proc via {level x y {lower v} {upper h}} {
    set layers [dict get {1 {via1 metal1 metal2} 2 {via2 metal2 metal3} 3 {via3 metal3 metal4}} $level]
    lassign $layers cut bottom top
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer [list $bottom $top] direction [list $lower $upper] across [list 0.105 0.1] {
        if {$direction eq "v"} {
            rect $layer [expr {$x - $across}] [expr {$y - 0.145}] [expr {$x + $across}] [expr {$y + 0.145}]
        } else {
            rect $layer [expr {$x - 0.145}] [expr {$y - $across}] [expr {$x + 0.145}] [expr {$y + $across}]
        }
    }
}

proc label_on {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

proc device {type w l {nf 1}} {
    global devices
    set key "$type $w $l $nf"
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            guard 0 viasrc 0 viadrn 0 viagate 0]
    }
    return [dict get $devices $key]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]i [grid $y]i
}

# contact and gate positions of a device of nf fingers drawn by the kit's generator
proc contact_x {nf i} { return [expr {($i - $nf / 2.0) * 0.51}] }
proc gate_x {nf j} { return [expr {($j + 0.5 - $nf / 2.0) * 0.51}] }

# SUPPLY RAILS
proc tap_rail {kind x1 x2 y} {
    if {$kind eq "vss"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
        rect nwell $x1 [expr {$y - 0.55}] $x2 [expr {$y + 0.55}]
    }
    rect $diff [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# INJECTOR UNIT ROWS
# Each row holds the units of one side, so that neither path end runs beside the other. A side's
# units fill two rows, the first with bits 0 and 1 and half of each other bit, the second with the
# other halves. Every bit is centred on x = 0, and the right half of a row is the left half
# mirrored, so that both path ends cross the rows alike. The node bus runs on Metal2 between the
# switches. The code buses lie beyond the switches, drawn with the core since each reaches out to
# its side's drivers only as far as its units; bit 0, the shortest, runs nearest the node bus.
set pitch 1.62
set columns 9
set row_edge [expr {($columns + 0.5) * $pitch}]
set cap_size 0.25
# the generator's contacts for a gate under 0.3 um: gate contacts from 0.29 um off centre, source
# and drain contacts reaching 0.475 um out
set cap_geometry {pad 0.29 outer 0.475}
set unit_y {vss 0.17 cap 2.33 nmos 3.6 node 4.265 pmos 4.93 well 4.25 vdd 8.305}
# bits by distance from the centre column, - a dummy
set row_bits {first {0 4 4 3 3 1 4 4 2 -} second {- 4 4 3 3 2 4 4 - -}}

proc code_bus {bus bit} {
    global unit_y
    if {$bus eq "true"} {
        return [expr {[dict get $unit_y nmos] - 1.2 - 0.42 * $bit}]
    }
    return [expr {[dict get $unit_y pmos] + 1.2 + 0.42 * $bit}]
}

# Two neighbours of one bit face each other with their drains, which meet between them, and share
# the lead to their code bus; any other unit faces outward. The facing of a row's units by their
# distance from the centre column: 1 for the nearer unit of a pair, -1 for the farther, 0 alone.
proc unit_faces {row} {
    set bits [dict get $::row_bits $row]
    set faces {}
    foreach bit $bits next [lrange $bits 1 end] distance [lsearch -all $bits *] {
        if {[lindex $faces end] == 1} {
            lappend faces -1
        } else {
            lappend faces [expr {$distance > 0 && $bit ne "-" && $bit eq $next}]
        }
    }
    return $faces
}

# Side of the unit's drain: 1 right, -1 left
proc unit_side {row column} {
    set side [expr {[lindex [unit_faces $row] [expr {abs($column)}]] < 0 ? -1 : 1}]
    return [expr {$column < 0 ? -$side : $side}]
}

# Distance from x = 0 that a code bus must reach to take all the vias of its bit
proc code_reach {row bus bit} {
    global pitch
    set reach 0
    foreach unit [dict get $::row_bits $row] distance [lsearch -all [dict get $::row_bits $row] *] {
        if {$unit ne $bit} continue
        set x [expr {$distance * $pitch + ($bus eq "true" ? [unit_side $row $distance] * $pitch / 2.0 : 0)}]
        set reach [expr {max($reach, $x + 0.145)}]
    }
    return $reach
}

proc row_has {row bit} {
    return [expr {$bit in [dict get $::row_bits $row]}]
}

proc unit_row {row} {
    global pitch columns row_edge cap_size cap_geometry unit_y row_bits
    dict with unit_y {}
    set nmos_cell [device sg13_lv_nmos 0.3 0.13]
    set pmos_cell [device sg13_lv_pmos 0.3 0.13]
    set cap_cell [device sg13_lv_nmos $cap_size $cap_size]
    set cap_pad [dict get $cap_geometry pad]
    set cap_outer [dict get $cap_geometry outer]
    set cap_top [expr {$cap + $cap_pad}]

    tap_rail vss -$row_edge $row_edge $vss
    tap_rail vdd -$row_edge $row_edge $vdd
    rect nwell -$row_edge $well $row_edge $vdd

    set node_end 0
    for {set column -$columns} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set s [unit_side $row $column]
        set bit [lindex [dict get $row_bits $row] [expr {abs($column)}]]
        set orient [expr {$s < 0 ? "h" : 0}]
        place $nmos_cell $x $nmos $orient
        place $pmos_cell $x $pmos $orient
        place $cap_cell $x $cap $orient

        # capacitor source and drain to vss, unused gate contact made large enough
        foreach side {-1 1} {
            rect metal1 [expr {$x + $side * ($cap_outer - 0.16)}] [expr {$cap + 0.08}] [expr {$x + $side * $cap_outer}] $vss
        }
        rect metal1 [expr {$x - 0.13}] [expr {$cap - $cap_pad - 0.35}] [expr {$x + 0.13}] [expr {$cap - $cap_pad}]

        # unused gate contacts between the switches
        rect metal1 [expr {$x - 0.16}] [expr {$nmos + 0.29}] [expr {$x + 0.16}] [expr {$nmos + 0.575}]
        rect metal1 [expr {$x - 0.16}] [expr {$pmos - 0.575}] [expr {$x + 0.16}] [expr {$pmos - 0.29}]

        if {$bit eq "-"} {
            # every terminal on its own rail, tied on the outer side
            rect metal1 [expr {$x - 0.385}] [expr {$nmos - 0.08}] [expr {$x + 0.385}] [expr {$nmos + 0.575}]
            rect metal1 [expr {$x + $s * ($cap_outer - 0.16)}] [expr {$cap + 0.08}] [expr {$x + $s * 0.5}] [expr {$nmos + 0.08}]
            rect metal1 [expr {$x - $s * 0.13}] $cap_top [expr {$x + $s * 0.5}] [expr {$cap_top + 0.16}]
            rect metal1 [expr {$x - $s * 0.13}] [expr {$nmos - 0.45}] [expr {$x + $s * 0.5}] [expr {$nmos - 0.29}]
            rect metal1 [expr {$x - 0.5}] [expr {$pmos - 0.08}] [expr {$x - 0.34}] $vdd
            rect metal1 [expr {$x + 0.34}] [expr {$pmos - 0.08}] [expr {$x + 0.5}] $vdd
            wire metal1 $x [expr {$pmos + 0.29}] $x $vdd
            continue
        }

        # capacitor node from the capacitor gate up both switch sources
        rect metal1 [expr {$x - $s * 0.5}] $cap_top [expr {$x - $s * 0.34}] [expr {$pmos + 0.08}]
        rect metal1 [expr {$x - $s * 0.5}] $cap_top [expr {$x + $s * 0.13}] [expr {$cap_top + 0.16}]

        # node from both switch drains onto the bus, a pair's midway between its units
        if {[lindex [unit_faces $row] [expr {abs($column)}]]} {
            set drain [expr {$x + $s * $pitch / 2.0}]
            set landing $drain
            foreach y [list $nmos $pmos] {
                rect metal1 [expr {$x + $s * 0.34}] [expr {$y - 0.08}] $drain [expr {$y + 0.08}]
            }
        } else {
            set drain [expr {$x + $s * 0.42}]
            set landing [expr {$x + $s * 0.445}]
        }
        wire metal1 $drain [expr {$nmos - 0.08}] $drain [expr {$pmos + 0.08}]
        via 1 $landing $node v h
        set node_end [expr {max($node_end, abs($landing) + 0.145)}]

        # switch gates onto their code buses, the nMOS one led aside just above the capacitor
        set low [code_bus true $bit]
        set high [code_bus complement $bit]
        set aside [expr {$x + $s * $pitch / 2.0}]
        rect metal1 [expr {$x - $s * 0.13}] [expr {$cap_top + 0.34}] [expr {$x + $s * 0.13}] [expr {$nmos - 0.29}]
        rect metal1 [expr {$x - $s * 0.13}] [expr {$cap_top + 0.34}] [expr {$aside + $s * 0.105}] [expr {$cap_top + 0.5}]
        wire metal1 $aside [expr {$low - 0.145}] $aside [expr {$cap_top + 0.5}] 0.21
        via 1 $aside $low
        wire metal1 $x [expr {$pmos + 0.29}] $x [expr {$high + 0.145}] 0.26
        via 1 $x $high
    }

    wire metal2 -$node_end $node $node_end $node 0.2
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
    place [device sg13_lv_nmos $n_width 0.13 $nf] $x $nmos
    place [device sg13_lv_pmos $p_width 0.13 $nf] $x $pmos
    set first [expr {$x + [contact_x $nf 0]}]
    set last [expr {$x + [contact_x $nf $nf]}]
    set gate_first [expr {$x + [gate_x $nf 0]}]
    set gate_last [expr {$x + [gate_x $nf [expr {$nf - 1}]]}]
    set input [expr {$first - 0.5}]
    set output [expr {$last + 0.5}]
    set n_pad [expr {$n_width / 2.0 + 0.14}]
    set p_pad [expr {$p_width / 2.0 + 0.14}]

    # gate contacts joined, the unused rows wide enough on their own
    set reach [expr {$nf == 1 ? 0.3 : 0.13}]
    foreach {y_low y_high} [list [expr {$nmos + $n_pad}] [expr {$nmos + $n_pad + 0.16}] \
                                [expr {$nmos - $n_pad - 0.16}] [expr {$nmos - $n_pad}] \
                                [expr {$pmos - $p_pad - 0.16}] [expr {$pmos - $p_pad}] \
                                [expr {$pmos + $p_pad}] [expr {$pmos + $p_pad + 0.16}]] {
        rect metal1 [expr {$gate_first - $reach}] $y_low [expr {$gate_last + $reach}] $y_high
    }
    rect metal1 [expr {$input - 0.105}] [expr {$nmos + $n_pad}] [expr {$gate_first + 0.08}] [expr {$pmos - $p_pad}]

    # sources to the rails and drains to the output, on Metal2
    foreach {device centre width rail away} [list n $nmos $n_width $vss -1 p $pmos $p_width $vdd 1] {
        set inset [expr {$width / 2.0 - 0.215}]
        set direction [expr {$width < 0.5 ? "h" : "v"}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$x + [contact_x $nf $i]}]
            if {$width < 0.5} {
                set side [expr {$i ? 1 : -1}]
                rect metal1 $cx [expr {$centre - 0.105}] [expr {$cx + $side * 0.4}] [expr {$centre + 0.105}]
            }
            if {($i + $nf) % 2} {
                set y [expr {$nf == 1 ? $centre : $centre + $away * $inset}]
                via 1 $cx $y $direction v
                via 1 $cx $rail v v
                wire metal2 $cx $y $cx $rail 0.2
            } else {
                set y [expr {$nf == 1 ? $centre : $centre - $away * $inset}]
                via 1 $cx $y $direction h
                wire metal2 $cx $y $output $y 0.2
                set drain_$device $y
            }
        }
    }
    wire metal2 $output [expr {$drain_n - 0.1}] $output $top 0.2
    via 1 $input $middle v h
    return [list $input $output]
}

# Returns the length of the row
proc drivers {} {
    global driver_y driver_sizes driver_pins
    dict with driver_y {}
    set x 0.3
    foreach size $driver_sizes bit {0 1 2 3 4} {
        lassign $size n_width p_width nf
        set half [expr {$nf * 0.255 + 0.7}]
        lassign [inverter [expr {$x + $half}] $n_width $p_width $nf] code_in complement
        lassign [inverter [expr {$x + 3 * $half + 0.3}] $n_width $p_width $nf] link true
        wire metal2 $code_in 0 $code_in $middle 0.2
        wire metal2 $complement $middle $link $middle 0.2
        foreach {name x_pin} [list code$bit $code_in code${bit}_b $complement code${bit}_t $true] {
            dict set driver_pins $name $x_pin
        }
        set x [expr {$x + 4 * $half + 0.8}]
    }
    tap_rail vss 0 $x $vss
    tap_rail vdd 0 $x $vdd
    rect nwell 0 $well $x $vdd
    return $x
}

# CELL LABELS
# Each label of a drawn cell as {name layer x1 y1 x2 y2}
proc cell_labels {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    select clear
    area {*}$bounds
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
        area $x1 $y1 $x2 $y2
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

# Supply rails that reach a cell's bottom or top edge: {net y}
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

proc strap {net x y_low y_high rails} {
    wire metal3 $x $y_low $x $y_high 0.2
    foreach y $rails {
        via 1 $x $y v v
        via 2 $x $y v v
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# CORE
# From the bottom: the injector rows, the arbiter with each side's code drivers beside it, and the
# shadow. The top side's units sit in the outer rows and the bottom side's in the inner ones,
# each side in one row as drawn and one flipped, so that both are centred on the array. Each path
# end rises on Metal3 from the bottom edge straight to its arbiter input and meets its own node
# buses on the way. The code lines come down on Metal3 beside the rows, well clear of the path
# ends, and the code buses reach out to them.
proc core_cell {} {
    global unit_y driver_y driver_pins row_edge
    set arbiter [cell_labels kazrace_arbiter]
    set shadow [cell_labels kazrace_shadow]
    lassign [cell_bounds kazrace_arbiter] arbiter_left arbiter_bottom arbiter_right arbiter_top
    lassign [cell_bounds kazrace_shadow] shadow_left shadow_bottom shadow_right shadow_top
    set driver_length [lindex [cell_bounds kazrace_injector_drivers] 2]
    load kazrace_core

    # ROWS
    # row, flipped, side; a flipped row shares its rails with both neighbours
    set pitch_rail [expr {[dict get $unit_y vdd] - [dict get $unit_y vss]}]
    set rows {}
    foreach {row flipped side} {first 0 top second 1 bottom first 0 bottom second 1 top} {
        set rail [expr {[dict get $unit_y vss] + [llength $rows] * $pitch_rail}]
        if {$flipped} {
            set origin [expr {$rail + [dict get $unit_y vdd]}]
            place kazrace_injector_$row 0 $origin v
        } else {
            set origin [expr {$rail - [dict get $unit_y vss]}]
            place kazrace_injector_$row 0 $origin
        }
        lappend rows [list $row $side [expr {$flipped ? -1 : 1}] $origin]
    }
    set array_top [expr {[dict get $unit_y vss] * 2 + 4 * $pitch_rail}]

    # ARBITER AND SHADOW
    set arbiter_y [expr {$array_top + 0.3 - $arbiter_bottom}]
    set shadow_y [expr {$arbiter_y + $arbiter_top + 0.4 - $shadow_bottom}]
    set top [expr {$shadow_y + $shadow_top}]
    place kazrace_arbiter 0 $arbiter_y
    place kazrace_shadow 0 $shadow_y

    # PATH ENDS
    foreach side {top bottom} {
        lassign [cell_pin $arbiter in_$side] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set end [expr {$arbiter_y + $y1}]
        wire metal3 $x 0 $x $end 0.2
        if {$layer ne "metal3"} { via 2 $x [expr {$end + 0.25}] v v }
        foreach entry $rows {
            lassign $entry row owner sense origin
            if {$owner eq $side} { via 2 $x [expr {$origin + $sense * [dict get $unit_y node]}] h v }
        }
        label_on in_$side metal3 $x 0.3
    }

    # ARBITER TO SHADOW
    # Pins of one name on the arbiter's top edge and the shadow's bottom edge face each other.
    foreach entry $arbiter {
        lassign $entry name layer x1 y1 x2 y2
        if {abs($y2 - $arbiter_top) > 0.2 || $layer eq "metal1"} continue
        lassign [cell_pin $shadow $name] shadow_layer shadow_x1 - - shadow_y2
        if {abs($shadow_x1 - $x1) > 0.001 || $shadow_layer ne $layer} {
            error "$name leaves the arbiter at x = $x1 on $layer and enters the shadow at x = $shadow_x1 on $shadow_layer"
        }
        rect $layer $x1 [expr {$arbiter_y + $y1}] $x2 [expr {$shadow_y + $shadow_y2}]
    }
    foreach name {response flag done} {
        lassign [cell_pin $shadow $name] layer x1 y1 x2 y2
        rect $layer $x1 [expr {$shadow_y + $y1}] $x2 [expr {$shadow_y + $y2}]
        label_on $name $layer [expr {($x1 + $x2) / 2.0}] [expr {$shadow_y + $y2 - 0.15}]
    }

    # CODE DRIVERS
    # beside the arbiter, their vss rail on the arbiter's
    set arbiter_rails [edge_rails $arbiter $arbiter_bottom $arbiter_top]
    set arbiter_vss [lindex [lsearch -inline -index 0 $arbiter_rails vss] 1]
    set driver_x [expr {$row_edge + 0.5}]
    set driver_bottom [expr {$arbiter_y + $arbiter_vss - [dict get $driver_y vss]}]
    if {$driver_bottom + [dict get $driver_y top] > $arbiter_y + $arbiter_top - 1.0} {
        error "the code drivers do not fit beside the arbiter"
    }
    place kazrace_injector_drivers -$driver_x $driver_bottom h
    place kazrace_injector_drivers $driver_x $driver_bottom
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
                    wire metal2 [expr {-$sign * [code_reach $row $bus $bit]}] $y $x $y 0.2
                    via 2 $x $y h v
                    set low [expr {min($low, $y)}]
                }
                via 2 $x $pin_y v v
                wire metal3 $x $low $x $pin_y 0.2
            }
            set x [expr {$sign * ($driver_x + [dict get $driver_pins code$bit])}]
            set y [expr {$driver_bottom + 0.15}]
            via 2 $x $y v v
            wire metal3 $x 0 $x $y 0.2
            label_on inj_$side$bit metal3 $x 0.15
        }
    }

    # SUPPLIES
    # Straps at both ends, every rail led out to them: the rows', the drivers' vdd rail, and the
    # rails on the arbiter's and shadow's edges, which join their own inner rails. Each rail as
    # net, height and both ends.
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
    foreach {net x} [list vss [expr {0.3 - $outer}] vdd [expr {0.9 - $outer}] vdd [expr {$outer - 0.9}] vss [expr {$outer - 0.3}]] {
        set ys {}
        foreach {rail y left right} $rails {
            if {$rail ne $net} continue
            set inner [expr {$x < 0 ? $left + 0.3 : $right - 0.3}]
            set beyond [expr {$x < 0 ? $x - 0.3 : $x + 0.3}]
            rect metal1 $beyond [expr {$y - 0.15}] $inner [expr {$y + 0.15}]
            lappend ys $y
        }
        strap $net $x 0 $top $ys
        label_on $net metal3 $x [expr {$top - 0.5}]
    }
}

# BUILD
source [file join $root layout arbiter_shadow.tcl]
kazrace_arbiter_draw $out
kazrace_shadow_draw $out

load kazrace_injector_drivers
drivers
save kazrace_injector_drivers

foreach row {first second} {
    load kazrace_injector_$row
    unit_row $row
    save kazrace_injector_$row
}

core_cell
save kazrace_core
writeall force
gds write kazrace_core
quit -noprompt
