# Rail switch layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

set pitch 96.0
set center_x [expr {$pitch / 2.0}]
set blocks 2
set fingers 18
set finger_width 87.5
set length 0.9
set strip_pitch [expr {$length + 2 * $diff_contact_offset}]
set first_strip [expr {$fingers * $strip_pitch / 2.0}]
set gate_x [expr {$finger_width / 2.0 + $poly_contact_offset(nvt)}]
set block_half [expr {($fingers * $strip_pitch + 0.29) / 2.0}]
set block_gap 1.5
set bar_width 1.4
set bar_pitch 2.6
set bar_span [expr {$finger_width / 2.0 - 1.75}]

# Bottom edge: GN bus over the VSS strap, then the ring and the two blocks of
# fingers with a tap strip between them
set bus_top 2.2
set ring_bottom 1.2
set y [expr {$ring_bottom + $block_gap + $block_half}]
for {set block 0} {$block < $blocks} {incr block} {
    set block_y($block) [snapped $y]
    if {$block < $blocks - 1} {
        set tap_y [snapped [expr {$y + $block_half + $block_gap}]]
        set y [expr {$tap_y + $block_gap + $block_half}]
    }
}
set ring_top [snapped [expr {$block_y([expr {$blocks - 1}]) + $block_half + $block_gap}]]
set rail_bus_bottom [expr {$ring_top + 0.8}]
set height [snapped [expr {$rail_bus_bottom + 2.4}]]
set pad_left [expr {$center_x - $gate_x}]
set pad_right [expr {$center_x + $gate_x}]
set riser_left [snapped [expr {$pad_left - 0.1}]]
set riser_right [snapped [expr {$pad_right + 0.1}]]
set ring_left [snapped [expr {$riser_left - 1.2}]]
set ring_right [snapped [expr {$riser_right + 1.2}]]

start_cell rail_switch

# Generate each block with its fingers across the cell, gate contacts at both
# ends. A finger 87.5 um wide keeps the switch to 36 devices, so that the
# whole-macro runs stay affordable; its poly delays the gate by well under 1 ns.
puts "rail_switch: generating $blocks blocks of $fingers fingers"
for {set block 0} {$block < $blocks} {incr block} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_05v0_nvt block$block \
        w $finger_width l $length nf $fingers guard 0 topc 1 botc 1
    select cell block$block
    clockwise 90
    select clear
    move_center block$block $center_x $block_y($block)
}

# Join the gate contacts at both ends of each block, and drop them on metal 2
# risers to the GN bus. The metal 1 stops short of the tap strip.
puts "rail_switch: drawing the gate bars and risers"
for {set block 0} {$block < $blocks} {incr block} {
    set low [expr {$block_y($block) - $first_strip + $strip_pitch / 2.0 - 0.45}]
    set high [expr {$block_y($block) + $first_strip - $strip_pitch / 2.0 + 0.45}]
    foreach x [list $riser_left $riser_right] pad [list $pad_left $pad_right] {
        rect m1 [expr {min($pad - 0.115, $x - 0.215)}] $low [expr {max($pad + 0.115, $x + 0.215)}] $high
        set_box [expr {$x - 0.13}] [expr {$low + 0.3}] [expr {$x + 0.13}] [expr {$high - 0.3}]
        kit_draw sky130::via1_draw
    }
}
set riser_top [expr {$block_y([expr {$blocks - 1}]) + $first_strip}]
foreach x [list $riser_left $riser_right] {
    vertical m2 $x 0 $riser_top 0.5
}

# Strap each diffusion strip on metal 2. Even strips are COIL and odd strips
# RAIL, counted from the top of each block.
puts "rail_switch: strapping the strips"
set strap_left [expr {$center_x - $bar_span - 0.6}]
set strap_right [expr {$center_x + $bar_span + 0.6}]
set strips(COIL) {}
set strips(RAIL) {}
for {set block 0} {$block < $blocks} {incr block} {
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set y [expr {$block_y($block) + $first_strip - $strip * $strip_pitch}]
        set net [expr {$strip % 2 == 0 ? "COIL" : "RAIL"}]
        lappend strips($net) $y
        set_box $strap_left [expr {$y - 0.13}] $strap_right [expr {$y + 0.13}]
        kit_draw sky130::via1_draw
    }
}
set strips_bottom [tcl::mathfunc::min {*}$strips(COIL) {*}$strips(RAIL)]
set strips_top [tcl::mathfunc::max {*}$strips(COIL) {*}$strips(RAIL)]

# Cross the strips with metal 3 bars, COIL and RAIL in turn, each tied to its
# own strips. The bars stand 0.45 um above the GN bus, because the bus merges
# with the driver's GN strap into metal 3 over 3 um wide. RAIL bars rise on metal 4 to the RAIL bus at the top edge, COIL
# bars to the metal 5 plate that runs from edge to edge.
puts "rail_switch: drawing the bars"
set bars [expr {int(2 * $bar_span / $bar_pitch) + 1}]
set bar_left [expr {$center_x - ($bars - 1) * $bar_pitch / 2.0}]
set bar_low [expr {max($strips_bottom - 0.3, $bus_top + 0.45)}]
set bar_high [expr {$strips_top + 0.3}]
for {set bar 0} {$bar < $bars} {incr bar} {
    set x [expr {$bar_left + $bar * $bar_pitch}]
    set net [expr {$bar % 2 == 0 ? "COIL" : "RAIL"}]
    set x0 [expr {$x - $bar_width / 2.0}]
    set x1 [expr {$x + $bar_width / 2.0}]
    rect m3 $x0 $bar_low $x1 $bar_high
    foreach y $strips($net) {
        set_box [expr {$x0 + 0.1}] [expr {$y - 0.14}] [expr {$x1 - 0.1}] [expr {$y + 0.14}]
        kit_draw sky130::via2_draw
    }
    set_box [expr {$x0 + 0.1}] [expr {$bar_low + 0.2}] [expr {$x1 - 0.1}] [expr {$bar_high - 0.2}]
    kit_draw sky130::via3_draw
    if {$net eq "RAIL"} {
        rect m4 $x0 $bar_low $x1 [expr {$rail_bus_bottom + 0.5}]
    } else {
        rect m4 $x0 $bar_low $x1 $bar_high
        set_box $x0 [expr {$bar_low + 0.2}] $x1 [expr {$bar_high - 0.2}]
        kit_draw sky130::via4_draw
    }
}
set plate_bottom [expr {$bar_low - 0.3}]
set plate_top [expr {$bar_high + 0.3}]
rect m5 0 $plate_bottom $pitch $plate_top
rect m4 [expr {$bar_left - $bar_width / 2.0}] $rail_bus_bottom \
    [expr {$bar_left + ($bars - 1) * $bar_pitch + $bar_width / 2.0}] $height

# Draw the substrate ring, widened as in the other cells, with contacts on
# every side
puts "rail_switch: drawing the ring"
ring_box n $ring_left $ring_bottom $ring_right $ring_top
foreach x [list $ring_left $ring_right] {
    set_box [expr {$x - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
    kit_draw sky130::mcon_draw
    vertical m1 $x $ring_bottom $ring_top 0.4
}

# Draw the tap strip between the blocks and join it to the ring's sides
horizontal mvpsd $tap_y $ring_left $ring_right 0.41
set_box [expr {$ring_left + 0.6}] [expr {$tap_y - 0.085}] [expr {$ring_right - 0.6}] [expr {$tap_y + 0.085}]
kit_draw sky130::mvsubconn_draw
kit_draw sky130::mcon_draw
horizontal m1 $tap_y $ring_left $ring_right 0.4

# Widen the ring's bottom rail into the VSS strap, edge to edge, so that the
# gate current returns right beside the GN bus
rect m1 0 0 $pitch [expr {$ring_bottom + 0.2}]

# Draw the GN bus on metal 2 and 3 along the bottom edge, between the risers
set bus_left [expr {$riser_left - 0.25}]
set bus_right [expr {$riser_right + 0.25}]
rect m2 $bus_left 0 $bus_right $bus_top
rect m3 $bus_left 0 $bus_right $bus_top
set_box [expr {$bus_left + 0.3}] 0.3 [expr {$bus_right - 0.3}] [expr {$bus_top - 0.3}]
kit_draw sky130::via2_draw

# Label the ports on the edges
puts "rail_switch: labelling ports, cell $pitch x $height um"
port_label VSS metal1 0 0 1.0 [expr {$ring_bottom + 0.2}] 1
port_label COIL metal5 0 $plate_bottom 2.0 $plate_top 2
port_label RAIL metal4 [expr {$center_x - 5}] [expr {$height - 1.0}] [expr {$center_x + 5}] $height 3
port_label GN metal3 [expr {$center_x - 5}] 0 [expr {$center_x + 5}] $bus_top 4

finish_cell
