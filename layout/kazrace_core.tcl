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

# INJECTOR UNIT ROW
# Rows are the same cell twice. In the lower row the top side holds the even columns and bits 0 to
# 3, in the upper row the bottom side does, and the other side's bit 4 fills the odd columns, so that
# every bit of each side is centred on x = 0 and the two rows swap sides. Every unit is drawn alike,
# not mirrored, so that each capacitor node has the same neighbours. The switch gate line is led
# down between two capacitors.
# The node buses run over the switch rows with a vss line between them, so that no race node faces
# the other, and the capacitor node stays short.
set pitch 1.62
set columns 16
set edge [expr {$columns * $pitch + 6.8}]
set cap_size 0.25
# the generator's contacts for a gate under 0.3 um: gate contacts from 0.29 um off centre, source
# and drain contacts reaching 0.475 um out
set cap_geometry {pad 0.29 outer 0.475}
set row_height 9.3
set unit_y {vss 0.17 cap 2.33 nmos 3.6 shield 4.265 pmos 4.93 well 4.25 vdd 8.305}

proc unit_bit {column} {
    set distance [expr {abs($column)}]
    if {$distance == $::columns} { return dummy }
    if {$distance % 2} { return {other 4} }
    if {$distance == 0} { return {own 0} }
    if {$distance == 8} { return {own 1} }
    if {$distance in {4 12}} { return {own 2} }
    return {own 3}
}

proc code_bus {bus owner bit} {
    global unit_y
    set track [expr {$owner eq "own" ? $bit : 4}]
    if {$bus eq "true"} {
        return [expr {[dict get $unit_y nmos] - 1.2 - 0.42 * $track}]
    }
    return [expr {[dict get $unit_y pmos] + 1.2 + 0.42 * $track}]
}

proc node_bus {owner} {
    global unit_y
    return [dict get $unit_y [expr {$owner eq "own" ? "nmos" : "pmos"}]]
}

proc unit_row {} {
    global pitch columns edge cap_size cap_geometry unit_y driver_pins
    dict with unit_y {}
    set nmos_cell [device sg13_lv_nmos 0.3 0.13]
    set pmos_cell [device sg13_lv_pmos 0.3 0.13]
    set cap_cell [device sg13_lv_nmos $cap_size $cap_size]
    set cap_pad [dict get $cap_geometry pad]
    set cap_outer [dict get $cap_geometry outer]
    set cap_top [expr {$cap + $cap_pad}]

    tap_rail vss -$edge $edge $vss
    tap_rail vdd -$edge $edge $vdd
    rect nwell -$edge $well $edge $vdd

    for {set column -$columns} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set bit [unit_bit $column]
        place $nmos_cell $x $nmos
        place $pmos_cell $x $pmos
        place $cap_cell $x $cap

        # capacitor source and drain to vss, unused gate contact made large enough
        foreach side {-1 1} {
            rect metal1 [expr {$x + $side * ($cap_outer - 0.16)}] [expr {$cap + 0.08}] [expr {$x + $side * $cap_outer}] $vss
        }
        rect metal1 [expr {$x - 0.13}] [expr {$cap - $cap_pad - 0.35}] [expr {$x + 0.13}] [expr {$cap - $cap_pad}]

        # unused gate contacts between the switches
        rect metal1 [expr {$x - 0.16}] [expr {$nmos + 0.29}] [expr {$x + 0.16}] [expr {$nmos + 0.575}]
        rect metal1 [expr {$x - 0.16}] [expr {$pmos - 0.575}] [expr {$x + 0.16}] [expr {$pmos - 0.29}]

        if {$bit eq "dummy"} {
            # every terminal on its own rail, tied on the outer side
            rect metal1 [expr {$x - 0.385}] [expr {$nmos - 0.08}] [expr {$x + 0.385}] [expr {$nmos + 0.575}]
            rect metal1 [expr {$x + $cap_outer - 0.16}] [expr {$cap + 0.08}] [expr {$x + 0.5}] [expr {$nmos + 0.08}]
            rect metal1 [expr {$x - 0.13}] $cap_top [expr {$x + 0.5}] [expr {$cap_top + 0.16}]
            rect metal1 [expr {$x - 0.13}] [expr {$nmos - 0.45}] [expr {$x + 0.5}] [expr {$nmos - 0.29}]
            rect metal1 [expr {$x - 0.5}] [expr {$pmos - 0.08}] [expr {$x - 0.34}] $vdd
            rect metal1 [expr {$x + 0.34}] [expr {$pmos - 0.08}] [expr {$x + 0.5}] $vdd
            wire metal1 $x [expr {$pmos + 0.29}] $x $vdd
            continue
        }
        lassign $bit owner number

        # capacitor node from the capacitor gate up both switch sources
        rect metal1 [expr {$x - 0.5}] $cap_top [expr {$x - 0.34}] [expr {$pmos + 0.08}]
        rect metal1 [expr {$x - 0.5}] $cap_top [expr {$x + 0.13}] [expr {$cap_top + 0.16}]

        # node between the switch drains, onto its bus over one of them
        rect metal1 [expr {$x + 0.34}] [expr {$nmos - 0.08}] [expr {$x + 0.5}] [expr {$pmos + 0.08}]
        via 1 [expr {$x + 0.255}] [node_bus $owner] h h

        # switch gates onto their code buses, the nMOS one led aside below the switch
        set low [code_bus true $owner $number]
        set high [code_bus complement $owner $number]
        set out [expr {$x + $pitch / 2.0}]
        rect metal1 [expr {$x - 0.13}] [expr {$nmos - 0.45}] [expr {$out + 0.105}] [expr {$nmos - 0.29}]
        wire metal1 $out [expr {$low - 0.145}] $out [expr {$nmos - 0.29}] 0.21
        via 1 $out $low
        wire metal1 $x [expr {$pmos + 0.29}] $x [expr {$high + 0.145}] 0.26
        via 1 $x $high
    }

    # buses, as long as the units and the driver outputs need
    set code_end [expr {[tcl::mathfunc::max {*}[dict values $driver_pins]] + 0.3}]
    set node_end [expr {($columns - 1) * $pitch + 0.5}]
    foreach bus {true complement} {
        foreach {owner bit} {own 0 own 1 own 2 own 3 other 4} {
            set y [code_bus $bus $owner $bit]
            wire metal2 -$code_end $y $code_end $y 0.2
        }
    }
    foreach owner {own other} {
        wire metal2 -$node_end [node_bus $owner] $node_end [node_bus $owner] 0.2
    }
    set shield_end [expr {$edge - 0.5}]
    wire metal2 -$shield_end $shield $shield_end $shield 0.2
    foreach x [list -$shield_end $shield_end] {
        wire metal1 $x $vss $x $shield
        via 1 $x $shield v h
    }
}

# CODE DRIVERS
# One side's drivers, from the centre outward: for each bit an inverter to the complement and one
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

proc drivers {} {
    global driver_y driver_sizes edge driver_pins
    dict with driver_y {}
    tap_rail vss 0 $edge $vss
    tap_rail vdd 0 $edge $vdd
    rect nwell 0 $well $edge $vdd

    set x 0.3
    foreach size $driver_sizes bit {0 1 2 3 4} {
        lassign $size n_width p_width nf
        set half [expr {$nf * 0.255 + 0.7}]

        # the path end rises on Metal3 between the code lines, clear of them
        set reach [expr {$nf * 0.255 + 0.5}]
        while {abs($x + $half + $reach - $::input_x) < 4 || abs($x + 3 * $half + 0.3 + $reach - $::input_x) < 4} {
            set x [expr {$x + 0.1}]
        }
        lassign [inverter [expr {$x + $half}] $n_width $p_width $nf] code_in complement
        lassign [inverter [expr {$x + 3 * $half + 0.3}] $n_width $p_width $nf] link true
        wire metal2 $code_in 0 $code_in $middle 0.2
        wire metal2 $complement $middle $link $middle 0.2
        foreach {name x_pin y_pin} [list code$bit $code_in 0.1 code${bit}_b $complement [expr {$top - 0.1}] code${bit}_t $true [expr {$top - 0.1}]] {
            label_on $name metal2 $x_pin $y_pin
            dict set driver_pins $name $x_pin
        }
        set x [expr {$x + 4 * $half + 0.8}]
    }
    label_on vss metal1 [expr {$edge - 0.2}] $vss
    label_on vdd metal1 [expr {$edge - 0.2}] $vdd
}

# INJECTOR PAIR
# Drawn into the current cell with its bottom edge at y = 0. The top side's drivers are the bottom
# side's mirrored, and each code line rises on Metal3 from its driver to the buses of the row that
# holds its bit. Returns the height.
set strap_x [list vdd [expr {$edge - 0.9}] vss [expr {$edge - 0.3}]]

proc strap {net x y_low y_high rails} {
    wire metal3 $x $y_low $x $y_high 0.2
    foreach y $rails {
        via 1 $x $y v v
        via 2 $x $y v v
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc injector_pair {} {
    global driver_y unit_y row_height driver_pins input_x strap_x edge
    set row_a [expr {[dict get $driver_y top] + 0.45}]
    set row_b [expr {$row_a + $row_height}]
    set height [expr {$row_b + $row_height}]
    place kazrace_injector_drivers 0 0
    place kazrace_injector_drivers 0 0 h
    place kazrace_injector_row 0 $row_a
    place kazrace_injector_row 0 $row_b

    # code lines
    set pin_y [expr {[dict get $driver_y top] - 0.15}]
    foreach {side sign own_row other_row} [list top -1 $row_a $row_b bottom 1 $row_b $row_a] {
        for {set bit 0} {$bit < 5} {incr bit} {
            set owner [expr {$bit < 4 ? "own" : "other"}]
            set row [expr {$bit < 4 ? $own_row : $other_row}]
            foreach {bus suffix} {true _t complement _b} {
                set x [expr {$sign * [dict get $driver_pins code$bit$suffix]}]
                set y [expr {$row + [code_bus $bus $owner $bit]}]
                via 2 $x $pin_y v v
                wire metal3 $x $pin_y $x $y 0.2
                via 2 $x $y h v
            }
        }
    }

    # path ends onto the node buses of both rows
    foreach {sign own_row other_row} [list -1 $row_a $row_b 1 $row_b $row_a] {
        set x [expr {$sign * $input_x}]
        via 2 $x [expr {$own_row + [node_bus own]}] h v
        via 2 $x [expr {$other_row + [node_bus other]}] h v
    }

    # supply straps
    set rails {}
    foreach {base cell_y} [list 0 $driver_y $row_a $unit_y $row_b $unit_y] {
        foreach net {vss vdd} {
            dict lappend rails $net [expr {$base + [dict get $cell_y $net]}]
        }
    }
    foreach sign {-1 1} {
        foreach net {vss vdd} {
            strap $net [expr {$sign * [dict get $strap_x $net]}] 0 $height [dict get $rails $net]
        }
    }
    return $height
}

proc pair_cell {} {
    global input_x driver_pins strap_x
    set height [injector_pair]
    foreach {side sign} {top -1 bottom 1} {
        set x [expr {$sign * $input_x}]
        wire metal3 $x 0 $x [expr {$height - 3.0}] 0.2
        label_on in_$side metal3 $x 0.3
        for {set bit 0} {$bit < 5} {incr bit} {
            set x [expr {$sign * [dict get $driver_pins code$bit]}]
            wire metal2 $x 0 $x 0.3 0.2
            label_on inj_$side$bit metal2 $x 0.15
        }
    }
    label_on vdd metal3 [dict get $strap_x vdd] 1.0
    label_on vss metal3 [dict get $strap_x vss] 1.0
}

# CORE
# The arbiter sits on the injector rows and the shadow on the arbiter, their pins facing. Each path
# end rises on Metal3 straight under its arbiter input, so that both are the same length.
proc pins {cell} {
    set found {}
    set scale 0.01
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - layer x1 y1 x2 y2 name]} {
            lappend found [list $name $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $found
}

proc pin_x {cell name} {
    foreach pin [pins $cell] {
        lassign $pin label layer x1
        if {$label eq $name} { return [expr {$x1 + 0.1}] }
    }
    error "$cell has no pin $name"
}

proc bounds {cell} {
    load $cell
    select top cell
    set box [select bbox]
    select clear
    return $box
}

proc core_cell {} {
    global input_x driver_pins driver_y unit_y row_height edge
    lassign [bounds kazrace_arbiter] - - - arbiter_height
    lassign [bounds kazrace_shadow] shadow_left - shadow_right shadow_height
    load kazrace_core
    set arbiter_y [injector_pair]
    set shadow_y [expr {$arbiter_y + $arbiter_height + 0.4}]
    set top [expr {$shadow_y + $shadow_height}]
    place kazrace_arbiter 0 $arbiter_y
    place kazrace_shadow 0 $shadow_y

    # path ends
    foreach {side sign} {top -1 bottom 1} {
        set x [expr {$sign * $input_x}]
        wire metal3 $x 0 $x [expr {$arbiter_y + 0.25}] 0.2
        via 2 $x [expr {$arbiter_y + 0.25}] v v
        label_on in_$side metal3 $x 0.3
    }

    # arbiter to shadow, each pin straight up
    foreach pin [pins kazrace_arbiter] {
        lassign $pin name layer x1 y1 x2 y2
        if {$layer eq "metal2" && $y1 > 0} {
            rect metal2 $x1 [expr {$arbiter_y + $y1}] $x2 [expr {$shadow_y + 0.5}]
        }
    }

    # code inputs at the bottom edge, outputs at the top edge
    foreach {side sign} {top -1 bottom 1} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set x [expr {$sign * [dict get $driver_pins code$bit]}]
            wire metal2 $x 0 $x 0.3 0.2
            label_on inj_$side$bit metal2 $x 0.15
        }
    }
    foreach pin [pins kazrace_shadow] {
        lassign $pin name layer x1 y1 x2 y2
        if {$name in {response flag done}} {
            rect metal2 $x1 [expr {$shadow_y + $y1}] $x2 [expr {$shadow_y + $y2}]
            label_on $name metal2 [expr {($x1 + $x2) / 2.0}] [expr {$shadow_y + $y2 - 0.15}]
        }
    }

    # supply straps at both ends, every rail led out to them
    set left [expr {min(-$edge, $shadow_left) - 1.5}]
    set right [expr {max($edge, $shadow_right) + 1.5}]
    set rails {}
    set row_a [expr {[dict get $driver_y top] + 0.45}]
    foreach {base cell_y} [list 0 $driver_y $row_a $unit_y [expr {$row_a + $row_height}] $unit_y] {
        foreach net {vss vdd} {
            lappend rails $net [expr {$base + [dict get $cell_y $net]}] -$edge $edge
        }
    }
    foreach {cell base height} [list kazrace_arbiter $arbiter_y $arbiter_height kazrace_shadow $shadow_y $shadow_height] {
        lassign [bounds $cell] cell_left - cell_right
        lappend rails vss [expr {$base + 0.3}] $cell_left $cell_right
        lappend rails vdd [expr {$base + $height - 0.3}] $cell_left $cell_right
    }
    load kazrace_core
    foreach {net x} [list vss [expr {$left + 0.3}] vdd [expr {$left + 0.9}] vdd [expr {$right - 0.9}] vss [expr {$right - 0.3}]] {
        set ys {}
        foreach {rail y from to} $rails {
            if {$rail ne $net} continue
            set outer [expr {$x < 0 ? $x - 0.3 : $x + 0.3}]
            set inner [expr {$x < 0 ? $from + 0.3 : $to - 0.3}]
            rect metal1 $outer [expr {$y - 0.15}] $inner [expr {$y + 0.15}]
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
set input_x [pin_x kazrace_arbiter in_bottom]

load kazrace_injector_drivers
drivers
save kazrace_injector_drivers

load kazrace_injector_row
unit_row
save kazrace_injector_row

load kazrace_injector_pair
pair_cell
save kazrace_injector_pair

core_cell
save kazrace_core
writeall force
gds write kazrace_core
quit -noprompt
