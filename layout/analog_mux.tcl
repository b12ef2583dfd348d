# Analog mux layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

set channels {1 2 3 4 5}
set selects {SEL1 SEL2 SEL3 SEL4 SEL5}
set inputs {IN1 IN2 IN3 IN4 IN5}
set pitch 3.5

# Offsets inside a turned unit: diffusion strips above and below the gate, poly
# contacts at both ends
set strip_y 0.595
set gate_x 1.275
set unit_half_width 1.44
set unit_half_height 0.74

# Levels of the ring, the output bus and the edges
set ring_margin 0.9
set ring_top [expr {$unit_half_height + $ring_margin}]
set ring_bottom [expr {-$ring_top}]
set top_edge [expr {$ring_top + 0.8}]
set out_bus_y -1.1
set strap_height 1.4
set bottom_edge [expr {$ring_bottom + 0.2 - $strap_height}]

start_cell analog_mux

puts "analog_mux: generating channels"
foreach channel $channels {
    set name mn$channel
    generate $name nvt 2 0.9 1 r
    set x [expr {($channel - 1) * $pitch}]
    place_center $name $x 0
    set channel_x($channel) $x
}
set first_x $channel_x(1)
set last_x $channel_x(5)
set ring_left [expr {$first_x - $unit_half_width - $ring_margin}]
set ring_right [expr {$last_x + $unit_half_width + $ring_margin}]

# Substrate ring
puts "analog_mux: drawing the guard ring"
ring_box n $ring_left $ring_bottom $ring_right $ring_top

# Widen the bottom rail into the VSS strap
rect m1 [expr {$ring_left - 0.2}] $bottom_edge [expr {$ring_right + 0.2}] [expr {$ring_bottom + 0.2}]

# Inputs and selects rise straight to the top edge on metal 2. Each select
# meets its gate at the left poly contact, level with the channel, and stops
# there, so no select line reaches the output's side of the devices.
puts "analog_mux: wiring inputs and selects"
foreach channel $channels input $inputs select $selects {
    set x $channel_x($channel)
    via via1 $x $strip_y
    vertical m2 $x $strip_y $top_edge 0.26
    set gate [expr {$x - $gate_x}]
    via via1 $gate 0
    vertical m2 $gate 0 $top_edge 0.26
    set input_x($input) $x
    set select_x($select) $gate
}

# Drop each output diffusion onto the bus below the channels
puts "analog_mux: wiring the output"
foreach channel $channels {
    set x $channel_x($channel)
    via via1 $x -$strip_y
    vertical m2 $x -$strip_y $out_bus_y 0.26
}
horizontal m2 $out_bus_y [expr {$first_x - 0.13}] [expr {$last_x + 0.13}] 0.3
set out_x $channel_x(3)
vertical m2 $out_x $out_bus_y $bottom_edge 0.3

# Label the ports in the schematic's order
puts "analog_mux: labelling ports"
port_label VSS metal1 [expr {$ring_left - 0.2}] $bottom_edge [expr {$ring_left + 1.0}] [expr {$bottom_edge + 1.0}] 1
set index 2
foreach select {SEL1 SEL2 SEL3 SEL4 SEL5} {
    set x $select_x($select)
    port_label $select metal2 [expr {$x - 0.13}] [expr {$top_edge - 0.4}] [expr {$x + 0.13}] $top_edge $index
    incr index
}
foreach input {IN1 IN2 IN3 IN4 IN5} {
    set x $input_x($input)
    port_label $input metal2 [expr {$x - 0.13}] [expr {$top_edge - 0.4}] [expr {$x + 0.13}] $top_edge $index
    incr index
}
port_label OUT metal2 [expr {$out_x - 0.15}] $bottom_edge [expr {$out_x + 0.15}] [expr {$bottom_edge + 0.4}] $index

finish_cell
