# Drawing primitives of the layout scripts

proc snapped {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc set_box {x0 y0 x1 y1} {
    box values [snapped [expr {min($x0, $x1)}]] [snapped [expr {min($y0, $y1)}]] \
        [snapped [expr {max($x0, $x1)}]] [snapped [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Run a kit drawing procedure, which reads the box in internal units
proc kit_draw {procedure} {
    units internal
    $procedure
    units microns
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    kit_draw sky130::${kind}_draw
}

# Fill a rectangle with an array of vias, for straps that carry current
proc via_array {kind x0 y0 x1 y1} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set pitch [dict get {mcon 0.36 via1 0.5 via2 0.6 via3 0.7} $kind]
    set columns [expr {max(1, int((abs($x1 - $x0) - $size) / $pitch) + 1)}]
    set rows [expr {max(1, int((abs($y1 - $y0) - $size) / $pitch) + 1)}]
    set left [expr {(min($x0, $x1) + max($x0, $x1) - ($columns - 1) * $pitch) / 2.0}]
    set bottom [expr {(min($y0, $y1) + max($y0, $y1) - ($rows - 1) * $pitch) / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            via $kind [expr {$left + $column * $pitch}] [expr {$bottom + $row * $pitch}]
        }
    }
}

proc vertical {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc horizontal {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc bbox_of {name} {
    select cell $name
    set result [box values]
    select clear
    return $result
}

proc shift_selection {dx dy} {
    if {$dx > 0} {move e [snapped $dx]} elseif {$dx < 0} {move w [snapped [expr {-$dx}]]}
    if {$dy > 0} {move n [snapped $dy]} elseif {$dy < 0} {move s [snapped [expr {-$dy}]]}
}

proc move_center {name x y} {
    lassign [bbox_of $name] x0 y0 x1 y1
    select cell $name
    shift_selection [expr {$x - ($x0 + $x1) / 2.0}] [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
}

# Open a cell in its own folder under build/layout, with no stale cells
proc start_cell {name} {
    global cell
    set cell $name
    file mkdir build/layout/$cell
    cd build/layout/$cell
    foreach stale [glob -nocomplain *.mag ../$cell.gds] {file delete $stale}
    load $cell
    units microns
    snap internal
}

# Save the cells and write the GDS
proc finish_cell {} {
    global cell
    puts "$cell: writing build/layout/$cell.gds"
    select top cell
    cellname delete (UNNAMED)
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}

proc port_label {name layer x0 y0 x1 y1 index} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Units
#
# A unit is one kit device: name, type (nvt, nmos, pmos), W a finger, L, fingers,
# orientation (n as drawn, r turned a quarter) and the nets of its first
# diffusion, gate and second diffusion. With several fingers the first net takes
# both ends. A turned unit has one finger, and its first diffusion is the top one.

array set kit_name {
    nvt  sky130_fd_pr__nfet_05v0_nvt
    nmos sky130_fd_pr__nfet_g5v0d10v5
    pmos sky130_fd_pr__pfet_g5v0d10v5
}
array set poly_contact_offset {nvt 0.275 nmos 0.275 pmos 0.32}
set diff_contact_offset 0.145
set ring_margin 0.9
array set unit_gap {n 0.6 p 0.6}
set well_gap 4.0
set trunk_space 0.4
set jog 0

# Generate a unit in a staging row, where no two copies of one device overlap
proc generate {name type w l {nf 1} {orient n}} {
    global kit_name unit
    set staging [expr {1000 + 25 * [array size unit]}]
    box values 0 $staging 0 $staging
    magic::gencell sky130::$kit_name($type) $name w $w l $l nf $nf guard 0
    if {$orient eq "r"} {
        select cell $name
        clockwise 90
        select clear
    }
    lassign [bbox_of $name] x0 y0 x1 y1
    dict set unit($name) size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    dict set unit($name) spec [list $type $w $l $nf $orient]
}

proc place_center {name x y} {
    global unit
    move_center $name $x $y
    dict set unit($name) center [list [snapped $x] [snapped $y]]
}

proc unit_size {name} {
    global unit
    return [dict get $unit($name) size]
}

# Find the contact points of one terminal. Fingers alternate between the two
# diffusion nets, first net first. Both diffusions of a turned unit can leave
# the same way, so their contacts sit either side of its centre line.
proc pins {name terminal direction} {
    global unit poly_contact_offset diff_contact_offset
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign [dict get $unit($name) center] cx cy
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set gate_offset [expr {$w / 2.0 + $poly_contact_offset($type)}]
    if {$orient eq "r"} {
        set diff_offset [expr {$l / 2.0 + $diff_contact_offset}]
        set spread [expr {$w >= 1 ? min($w / 4.0, 1.0) : 0.0}]
        switch $terminal {
            first  {return [list [list [expr {$cx - $spread}] [expr {$cy + $diff_offset}]]]}
            second {return [list [list [expr {$cx + $spread}] [expr {$cy - $diff_offset}]]]}
            gate   {return [list [list [expr {$cx - $gate_offset}] [expr {$cy + $sign * max($l / 2.0 - 0.3, 0.0)}]]]}
        }
    }
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    if {$terminal eq "gate"} {
        set x [expr {$nf == 1 ? $cx : $first}]
        return [list [list $x [expr {$cy + $sign * $gate_offset}]]]
    }
    set result {}
    for {set strip [expr {$terminal eq "first" ? 0 : 1}]} {$strip <= $nf} {incr strip 2} {
        lappend result [list [expr {$first + $strip * $pitch}] $cy]
    }
    return $result
}

# Join the gate contacts of a unit with several fingers
proc strap_gates {name direction} {
    global unit poly_contact_offset diff_contact_offset
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign [dict get $unit($name) center] cx cy
    if {$nf == 1} {return}
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set y [expr {$cy + $sign * ($w / 2.0 + $poly_contact_offset($type))}]
    set left [expr {$cx - $nf * $pitch / 2.0 - 0.13}]
    set right [expr {$cx + ($nf / 2.0 - 1) * $pitch + $l / 2.0}]
    horizontal m1 $y $left $right 0.23
}

# Rows and channel
#
# Units stand in two rows, NMOS below and PMOS above, each group of units in a
# guard ring of its own supply. Their nets meet on metal 3 trunks in the channel
# between the rows. NMOS terminals rise to the trunks on metal 2 and PMOS
# terminals drop on metal 4, so the two never meet in the channel.

# Tie one point to its trunk or to its ring's outer rail. A PMOS diffusion can
# jog sideways on metal 2 first, to keep its metal 4 clear of the gate's.
proc hook {side x y net supply {offset 0}} {
    global rail trunk_y trunk_x hook_width
    if {$net eq $supply} {
        set outer [expr {$side eq "n" ? $rail(n_outer) : $rail(p_outer)}]
        via via1 $x $y
        vertical m2 $x $y $outer 0.2
        via via1 $x $outer
        return
    }
    if {$side eq "n"} {
        set width [expr {[info exists hook_width(n,$net)] ? $hook_width(n,$net) : 0.2}]
        via via1 $x $y
        vertical m2 $x $y $trunk_y($net) $width
        via via2 $x $trunk_y($net)
        lappend trunk_x($net) $x
        return
    }
    set width [expr {[info exists hook_width(p,$net)] ? $hook_width(p,$net) : 0.3}]
    via via1 $x $y
    if {$offset != 0} {
        horizontal m2 $y $x [expr {$x + $offset}] 0.26
        set x [expr {$x + $offset}]
    }
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    vertical m4 $x $y $trunk_y($net) $width
    via via3 $x $trunk_y($net)
    lappend trunk_x($net) $x
}

# Wire each terminal of a unit: a supply net leaves toward the outer rail,
# every other net toward the channel
proc wire_unit {side name nets supply} {
    global unit jog
    lassign [dict get $unit($name) spec] type w l nf orient
    strap_gates $name [expr {$side eq "n" ? "up" : "down"}]
    foreach terminal {first gate second} net $nets {
        if {$side eq "n"} {
            set direction [expr {$net eq $supply ? "down" : "up"}]
        } else {
            set direction [expr {$net eq $supply ? "up" : "down"}]
        }
        set offset 0
        if {$side eq "p" && $nf == 1 && $orient eq "n" && $terminal ne "gate"} {
            set offset [expr {$terminal eq "first" ? -$jog : $jog}]
        }
        foreach point [pins $name $terminal $direction] {
            lassign $point x y
            hook $side $x $y $net $supply $offset
        }
    }
}

# Tie a ring's inner rail to a supply trunk, on metal 2 below the channel and
# on metal 4 above it
proc riser {side x net} {
    global rail trunk_y trunk_x
    if {$side eq "n"} {
        via via1 $x $rail(n_inner)
        vertical m2 $x $rail(n_inner) $trunk_y($net) 0.2
        via via2 $x $trunk_y($net)
    } else {
        via via1 $x $rail(p_inner)
        via via2 $x $rail(p_inner)
        via via3 $x $rail(p_inner)
        rect m3 [expr {$x - 0.21}] [expr {$rail(p_inner) - 0.3}] [expr {$x + 0.21}] [expr {$rail(p_inner) + 0.3}]
        vertical m4 $x $trunk_y($net) $rail(p_inner) 0.3
        via via3 $x $trunk_y($net)
    }
    lappend trunk_x($net) $x
}

# Draw each trunk from its first connection to its last
proc draw_trunks {trunk_order} {
    global trunk_y trunk_x trunk_width cell
    foreach net $trunk_order {
        if {[llength $trunk_x($net)] < 2} {
            error "$cell: net $net has [llength $trunk_x($net)] connection"
        }
        set width [expr {[info exists trunk_width($net)] ? $trunk_width($net) : 0.4}]
        set xs [lsort -real $trunk_x($net)]
        horizontal m3 $trunk_y($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $width
    }
}

# Stacks and shared diffusions
#
# A unit of orientation s is one diffusion whose gates stay apart. Its nets run
# strip, gate, strip and so on from the left, and every strip is wired except
# the nets listed in the global inner_nets. On the PMOS side only the two end
# strips can be wired, jogged outward, because the via stacks of neighbouring
# strips and gates would touch.
set inner_nets {}

proc wire_stack {side name nets supply} {
    global unit poly_contact_offset diff_contact_offset jog inner_nets
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign [dict get $unit($name) center] cx cy
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set gate_y [expr {$cy + $sign * ($w / 2.0 + $poly_contact_offset($type))}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set net [lindex $nets [expr {2 * $finger + 1}]]
        hook $side [expr {$first + ($finger + 0.5) * $pitch}] $gate_y $net $supply
    }
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set net [lindex $nets [expr {2 * $strip}]]
        if {$net in $inner_nets} {continue}
        set offset 0
        if {$side eq "p"} {
            if {$strip != 0 && $strip != $nf} {error "$name: PMOS strip $strip cannot be wired"}
            set offset [expr {$strip == 0 ? -$jog : $jog}]
        }
        hook $side [expr {$first + $strip * $pitch}] $cy $net $supply $offset
    }
}

# The points where a unit's nets leave for the channel, as {net x} pairs, from
# its centre x alone. Supply nets are left out.
proc channel_points {side name nets supply cx} {
    global unit diff_contact_offset jog inner_nets
    lassign [dict get $unit($name) spec] type w l nf orient
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set points {}
    if {$orient eq "s"} {
        set first [expr {$cx - $nf * $pitch / 2.0}]
        for {set index 0} {$index < [llength $nets]} {incr index} {
            set net [lindex $nets $index]
            if {$net eq $supply || $net in $inner_nets} {continue}
            set x [expr {$first + $index * $pitch / 2.0}]
            if {$side eq "p" && $index % 2 == 0} {
                set x [expr {$index == 0 ? $x - $jog : $x + $jog}]
            }
            lappend points $net $x
        }
        return $points
    }
    if {$nf == 1} {
        foreach net $nets dx [list [expr {-$pitch / 2.0}] 0 [expr {$pitch / 2.0}]] shift [list -$jog 0 $jog] {
            if {$net eq $supply} {continue}
            set x [expr {$cx + $dx + ($side eq "p" && $orient eq "n" ? $shift : 0)}]
            lappend points $net $x
        }
        return $points
    }
    set first [expr {$cx - $nf * $pitch / 2.0}]
    lassign $nets first_net gate_net second_net
    if {$gate_net ne $supply} {lappend points $gate_net $first}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set net [expr {$strip % 2 == 0 ? $first_net : $second_net}]
        if {$net ne $supply} {lappend points $net [expr {$first + $strip * $pitch}]}
    }
    return $points
}

# Share channel tracks between nets whose spans do not overlap. Each entry of
# spans is {net left right}, and each net takes the lowest track where it
# fits, in order of its left end. Returns the tracks from the bottom, each a
# list of nets.
proc pack_tracks {spans {space 0.4}} {
    set tracks {}
    set ends {}
    foreach entry [lsort -real -index 1 $spans] {
        lassign $entry net left right
        set placed 0
        for {set track 0} {$track < [llength $tracks]} {incr track} {
            if {$left >= [lindex $ends $track] + $space} {
                lset tracks $track [concat [lindex $tracks $track] [list $net]]
                lset ends $track $right
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $net]
            lappend ends $right
        }
    }
    return $tracks
}

# Draw a guard ring on one box, with contacts and metal 1 along its top and
# bottom. The substrate ring's diffusion is widened to 0.41 um first, because
# the kit's narrow ring gets a thick-oxide strip under the 0.6 um minimum width
# wherever no device lies close to it.
proc ring_box {side left bottom right top} {
    if {$side eq "n"} {
        foreach y [list $bottom $top] {
            horizontal mvpsd $y [expr {$left - 0.205}] [expr {$right + 0.205}] 0.41
        }
        foreach x [list $left $right] {
            vertical mvpsd $x $bottom $top 0.41
        }
        set_box $left $bottom $right $top
        kit_draw sky130::mvsubconn_guard_draw
    } else {
        set_box $left $bottom $right $top
        kit_draw sky130::mvnwell_draw
    }
    foreach y [list $bottom $top] {
        set_box [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
        kit_draw sky130::mcon_draw
        horizontal m1 $y $left $right 0.4
    }
}
