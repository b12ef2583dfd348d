# Power stage layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

set leaves {rail_switch switch_driver analog_mux slope_comparator}
set layer_index {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5}
set via_names {1 via1 2 via2 3 via3 4 via4}
set track_pitch 1.0
set track_width 0.4
set margin_pitch 1.0

# Read a leaf's pins from its saved cell, in um of its own coordinates
proc read_pins {leaf} {
    global pins
    set channel [open build/layout/$leaf/$leaf.mag]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "build/layout/$leaf/$leaf.mag: unexpected scale"
    }
    foreach {line layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^[rf]label (metal\d) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+.* (\S+)$} $text] {
        set pins($leaf,$name) [list $layer [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
            [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    }
}

# Read a leaf's bounding box
proc read_box {leaf} {
    global boxes
    load $leaf
    units microns
    select top cell
    set boxes($leaf) [box values]
    select clear
}

# Place a leaf with its lower left corner at x y
proc place {leaf instance x y} {
    global boxes origin cell_of
    box values $x $y $x $y
    getcell $leaf
    identify $instance
    select clear
    lassign $boxes($leaf) x0 y0
    set origin($instance) [list [expr {$x - $x0}] [expr {$y - $y0}]]
    set cell_of($instance) $leaf
}

# A pin of a placed instance: layer, then its box in the stage
proc pin {instance name} {
    global pins origin cell_of
    lassign $origin($instance) dx dy
    lassign $pins($cell_of($instance),$name) layer x0 y0 x1 y1
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc pin_center {instance name} {
    lassign [pin $instance $name] layer x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc pin_level {instance name} {
    global layer_index
    return [dict get $layer_index [lindex [pin $instance $name] 0]]
}

# Stack vias at a point from one metal level to another
proc stack {x y from to} {
    global via_names
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} {
        set kind [dict get $via_names $level]
        if {$kind eq "via4"} {
            set_box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            kit_draw sky130::via4_draw
        } else {
            via $kind $x $y
            if {$level > 1 && $level < max($from, $to)} {
                rect m$level [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
            }
        }
    }
}

proc metal {level} {
    return m$level
}

# Tracks of a horizontal channel, bottom to top, from the channel's lower edge
proc set_tracks {bottom nets} {
    global track_y track_pitch
    set y [expr {$bottom + $track_pitch}]
    foreach net $nets {
        set track_y($net) [snapped $y]
        set y [expr {$y + $track_pitch}]
    }
    return [snapped $y]
}

# Run a vertical from a pin on its edge to a channel track on metal 3. The
# vertical takes the pin's own level, or metal 2 or 4 where the pin is on 3.
proc drop {instance name net} {
    global track_y track_x track_width
    lassign [pin $instance $name] layer x0 y0 x1 y1
    set level [pin_level $instance $name]
    set x [snapped [expr {($x0 + $x1) / 2.0}]]
    set y [expr {$track_y($net) > $y1 ? $y0 : $y1}]
    if {$level == 3} {
        set level 4
        stack $x [expr {($y0 + $y1) / 2.0}] 3 4
    }
    set width [expr {$level == 4 ? 0.3 : 0.26}]
    vertical [metal $level] $x [expr {min($y, $track_y($net))}] [expr {max($y, $track_y($net))}] $width
    stack $x $track_y($net) $level 3
    lappend track_x($net) $x
}

# Draw each track from its first connection to its last
proc draw_tracks {nets} {
    global track_y track_x track_width
    foreach net $nets {
        if {[llength $track_x($net)] < 2} {
            error "power_stage: track $net has [llength $track_x($net)] connection"
        }
        set xs [lsort -real $track_x($net)]
        horizontal m3 $track_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $track_width
    }
}

# Leaves and their sizes
foreach leaf $leaves {
    addpath [file normalize build/layout/$leaf]
    read_pins $leaf
    read_box $leaf
}
foreach leaf $leaves {
    lassign $boxes($leaf) x0 y0 x1 y1
    set width($leaf) [expr {$x1 - $x0}]
    set height($leaf) [expr {$y1 - $y0}]
}
set pitch $width(rail_switch)
if {abs($width(switch_driver) - $pitch) > 0.001} {
    error "power_stage: the driver is $width(switch_driver) um wide and the switch $pitch um"
}

start_cell power_stage

# Margin columns on metal 4, left to right, and the COIL column on metal 5.
# FIRE and STOP rise in a margin of their own on the right, where the drivers'
# straps end, because on the left the logic inputs pass between them.
set margin_nets {VSS VDDA COIL RAIL1 RAIL2 RAIL3 RAIL4 RAIL5}
array set margin_width {VSS 2.0 VDDA 2.0 COIL 3.0}
set x 0
foreach net $margin_nets {
    set column_width [expr {[info exists margin_width($net)] ? $margin_width($net) : 0.4}]
    set margin_x($net) [snapped [expr {$x + $column_width / 2.0}]]
    set x [expr {$x + $column_width + $margin_pitch}]
}
set margin [snapped [expr {$x + 1.0}]]

# Rows from the bottom: comparators, lower channel, muxes, upper channel,
# drivers, switches, top channel
set lower_nets {FIRE STOP VSS COIL RAILSEL TAPSEL}
set upper_nets {TAP1 TAP2 TAP3 TAP4 TAP5 RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 VSS_SHIELD
    SEL1 SEL2 SEL3 SEL4 SEL5 WATCH1 WATCH2 WATCH3 WATCH4 WATCH5}
set top_nets {RAIL1_TOP RAIL2_TOP RAIL3_TOP RAIL4_TOP RAIL5_TOP}
set comparator_y 0
set lower_bottom $height(slope_comparator)
set mux_y [set_tracks $lower_bottom $lower_nets]
set upper_bottom [expr {$mux_y + $height(analog_mux)}]
set driver_y [set_tracks $upper_bottom $upper_nets]
set switch_y [expr {$driver_y + $height(switch_driver)}]
set top_bottom [expr {$switch_y + $height(rail_switch)}]
set supply_bus_y [expr {[set_tracks $top_bottom $top_nets] + 1.5}]
set stage_top [expr {$supply_bus_y + 3.0}]
foreach net [concat $lower_nets $upper_nets $top_nets] {
    set track_x($net) {}
}

# Place five channels, each a driver under its switch
puts "power_stage: placing the channels"
for {set rail 1} {$rail <= 5} {incr rail} {
    set x [expr {$margin + ($rail - 1) * $pitch}]
    place switch_driver xdrv$rail $x $driver_y
    place rail_switch xsw$rail $x $switch_y
}
set stage_right [expr {$margin + 5 * $pitch}]
set margin_x(FIRE) [snapped [expr {$stage_right + 1.5}]]
set margin_x(STOP) [snapped [expr {$stage_right + 2.9}]]
set margin_x(VSS_RIGHT) [snapped [expr {$stage_right + 5.0}]]
set margin_x(VDDA_RIGHT) [snapped [expr {$stage_right + 8.0}]]
set margin_width(VSS_RIGHT) 2.0
set margin_width(VDDA_RIGHT) 2.0
set stage_width [snapped [expr {$margin_x(VDDA_RIGHT) + 1.5}]]

# Place the comparators side by side at the bottom, the coil comparator nearer
# the margin, and the muxes above them
puts "power_stage: placing the comparators and muxes"
place slope_comparator xcoilcmp $margin $comparator_y
place slope_comparator xrailcmp [expr {$margin + $width(slope_comparator) + 4.0}] $comparator_y
set mux_x [expr {$margin + 1.5 * $pitch}]
place analog_mux xmuxrail $mux_x $mux_y
place analog_mux xmuxtap [expr {$mux_x + $width(analog_mux) + 6.0}] $mux_y

# Label the GN net of each channel where the driver meets its switch
for {set rail 1} {$rail <= 5} {incr rail} {
    lassign [pin xdrv$rail GN] layer x0 y0 x1 y1
    rect m3 $x0 $y0 $x1 $y1
    set_box $x0 $y0 $x1 $y1
    label GN$rail c metal3
}

# Drop the drivers' and muxes' pins into the upper channel
puts "power_stage: wiring the upper channel"
for {set rail 1} {$rail <= 5} {incr rail} {
    drop xdrv$rail SEL SEL$rail
    drop xdrv$rail WATCH WATCH$rail
    drop xmuxrail SEL$rail SEL$rail
    drop xmuxtap SEL$rail SEL$rail
    drop xmuxrail IN$rail RAIL$rail
    drop xmuxtap IN$rail TAP$rail
    lappend track_x(TAP$rail) 0.3
    lappend track_x(WATCH$rail) 0.3
    lappend track_x(RAIL$rail) $margin_x(RAIL$rail)
    stack $margin_x(RAIL$rail) $track_y(RAIL$rail) 3 4
}
lappend track_x(VSS_SHIELD) $margin_x(VSS) [expr {$stage_right - 1.0}]
stack $margin_x(VSS) $track_y(VSS_SHIELD) 3 4

# Drop the comparators' and muxes' pins into the lower channel
puts "power_stage: wiring the lower channel"
drop xcoilcmp OUT FIRE
drop xrailcmp OUT STOP
drop xcoilcmp AC COIL
drop xcoilcmp DC RAILSEL
drop xrailcmp AC RAILSEL
drop xmuxrail OUT RAILSEL
drop xrailcmp DC TAPSEL
drop xmuxtap OUT TAPSEL
lappend track_x(FIRE) $margin_x(FIRE)
lappend track_x(STOP) $margin_x(STOP)
stack $margin_x(FIRE) $track_y(FIRE) 3 4
stack $margin_x(STOP) $track_y(STOP) 3 4
lappend track_x(COIL) $margin_x(COIL)
stack $margin_x(COIL) $track_y(COIL) 3 5
lappend track_x(VSS) $margin_x(VSS) [lindex [pin xrailcmp OUT] 3]
stack $margin_x(VSS) $track_y(VSS) 3 4

# Take each RAIL from its switch to the top edge, and along the top channel
# to its margin column
puts "power_stage: wiring the top channel"
for {set rail 1} {$rail <= 5} {incr rail} {
    lassign [pin xsw$rail RAIL] layer x0 y0 x1 y1
    set x [snapped [expr {($x0 + $x1) / 2.0}]]
    vertical m4 $x $y0 $stage_top 2.0
    stack $x $track_y(RAIL${rail}_TOP) 3 4
    lappend track_x(RAIL${rail}_TOP) $x $margin_x(RAIL$rail)
    stack $margin_x(RAIL$rail) $track_y(RAIL${rail}_TOP) 3 4
    port_label RAIL$rail metal4 [expr {$x - 1.0}] [expr {$stage_top - 0.5}] [expr {$x + 1.0}] $stage_top \
        [expr {4 + $rail}]
}
draw_tracks [concat $lower_nets $upper_nets $top_nets]

# Feed the drivers' shared straps from the margin, and the logic inputs from
# the left edge
puts "power_stage: feeding the straps"
proc stub {instance name net from_x} {
    global margin
    lassign [pin $instance $name] layer x0 y0 x1 y1
    set level [pin_level $instance $name]
    set y [snapped [expr {($y0 + $y1) / 2.0}]]
    set width [expr {min($y1 - $y0, 2.0)}]
    horizontal [metal $level] $y $from_x [expr {$x0 + 0.5}] $width
    return [list $level $y $width]
}
proc feed {instance name net} {
    global margin_x
    lassign [stub $instance $name $net [expr {$margin_x($net) - 0.2}]] level y
    if {$net eq "COIL"} {
        stack $margin_x($net) $y $level 5
    } else {
        stack $margin_x($net) $y $level 4
    }
    return $y
}
set reach(VDDA) [list [feed xdrv1 VDDA VDDA]]
set reach(VSS) [list [feed xdrv1 VSS VSS] [feed xsw1 VSS VSS]]

# Feed FIRE and STOP into the last driver's straps from the right margin
foreach net {FIRE STOP} {
    lassign [pin xdrv5 $net] layer x0 y0 x1 y1
    set y [snapped [expr {($y0 + $y1) / 2.0}]]
    horizontal m3 $y [expr {$stage_right - 0.5}] [expr {$margin_x($net) + 0.2}] [expr {$y1 - $y0}]
    stack $margin_x($net) $y 3 4
    set reach($net) [list $y -0.6]
}
set reach(COIL) [list [feed xsw1 COIL COIL]]
lappend reach(VDDA) [feed xcoilcmp VDDA VDDA]
lappend reach(VSS) [feed xcoilcmp VSS VSS] [feed xmuxrail VSS VSS]
lappend reach(FIRE) $track_y(FIRE)
lappend reach(STOP) $track_y(STOP)
lappend reach(COIL) $track_y(COIL)
lappend reach(VSS) $track_y(VSS) $track_y(VSS_SHIELD) 0
lappend reach(VDDA) 0 $supply_bus_y

# Feed the other end of the driver row from a right margin: VDDA along a bus
# on metal 5 above the switches, VSS through the plate over the comparators
proc feed_right {instance name net} {
    global margin_x stage_right
    lassign [pin $instance $name] layer x0 y0 x1 y1
    set level [pin_level $instance $name]
    set y [snapped [expr {($y0 + $y1) / 2.0}]]
    horizontal [metal $level] $y [expr {$stage_right - 0.5}] [expr {$margin_x($net) + 0.2}] [expr {min($y1 - $y0, 2.0)}]
    stack $margin_x($net) $y $level 4
    return $y
}
set reach(VDDA_RIGHT) [list [feed_right xdrv5 VDDA VDDA_RIGHT] $supply_bus_y]
set reach(VSS_RIGHT) [list [feed_right xdrv5 VSS VSS_RIGHT] [feed_right xsw5 VSS VSS_RIGHT] \
    [expr {$height(slope_comparator) / 2.0}]]
horizontal m5 $supply_bus_y [expr {$margin_x(VDDA) - 1.0}] [expr {$margin_x(VDDA_RIGHT) + 1.0}] 3.0
foreach net {VDDA VDDA_RIGHT} {
    stack $margin_x($net) $supply_bus_y 4 5
}

# Join the neighbours whose straps do not abut: the second mux, and the rail
# comparator's supplies
foreach net {VSS} {
    lassign [pin xmuxrail $net] layer x0 y0 x1 y1
    lassign [pin xmuxtap $net] layer left
    rect m1 $x0 $y0 [expr {$left + 0.5}] $y1
}
foreach net {VDDA VSS} {
    lassign [pin xcoilcmp $net] layer x0 y0 x1 y1
    lassign [pin xrailcmp $net] layer left
    rect m1 $x0 $y0 [expr {$left + 0.5}] $y1
}

# Draw the margin columns over the heights they reach
puts "power_stage: drawing the margin"
for {set rail 1} {$rail <= 5} {incr rail} {
    set reach(RAIL$rail) [list $track_y(RAIL$rail) $track_y(RAIL${rail}_TOP)]
}
foreach net [concat $margin_nets FIRE STOP VSS_RIGHT VDDA_RIGHT] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set column_width [expr {[info exists margin_width($net)] ? $margin_width($net) : 0.4}]
    set layer [expr {$net eq "COIL" ? "m5" : "m4"}]
    set extra [expr {$net eq "COIL" ? 1.5 : 0.6}]
    vertical $layer $margin_x($net) [expr {$low - $extra}] [expr {$high + $extra}] $column_width
}

# Cover both comparators with a VSS plate on metal 5, tied to the VSS column
rect m5 [expr {$margin_x(VSS) - 1.0}] 1.0 [expr {$margin_x(VSS_RIGHT) + 1.0}] [expr {$height(slope_comparator) - 1.0}]
foreach net {VSS VSS_RIGHT} {
    stack $margin_x($net) [expr {$height(slope_comparator) / 2.0}] 4 5
}

# Label the ports on the edges, in the order of the stage's netlist
puts "power_stage: labelling the ports"
port_label VDDA metal4 [expr {$margin_x(VDDA) - 1.0}] -0.6 [expr {$margin_x(VDDA) + 1.0}] 0 1
set vddl [stub xdrv1 VDDL VDDL 0]
port_label VDDL metal[lindex $vddl 0] 0 [expr {[lindex $vddl 1] - 0.1}] 0.5 [expr {[lindex $vddl 1] + 0.1}] 2
port_label VSS metal4 [expr {$margin_x(VSS) - 1.0}] -0.6 [expr {$margin_x(VSS) + 1.0}] 0 3
set coil [stub xsw1 COIL COIL 0]
port_label COIL metal5 0 [expr {[lindex $coil 1] - 0.5}] 1.0 [expr {[lindex $coil 1] + 0.5}] 4
for {set rail 1} {$rail <= 5} {incr rail} {
    set y $track_y(TAP$rail)
    port_label TAP$rail metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] [expr {9 + $rail}]
}
for {set rail 1} {$rail <= 5} {incr rail} {
    set y $track_y(WATCH$rail)
    port_label WATCH$rail metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] [expr {14 + $rail}]
}
set index 20
foreach net {CHARGE RST_N} {
    set strap [stub xdrv1 $net $net 0]
    port_label $net metal[lindex $strap 0] 0 [expr {[lindex $strap 1] - 0.1}] 0.5 [expr {[lindex $strap 1] + 0.1}] $index
    incr index
}
foreach net {FIRE STOP} {
    port_label $net metal4 [expr {$margin_x($net) - 0.2}] -0.6 [expr {$margin_x($net) + 0.2}] 0 $index
    incr index
}

# Save the stage alone, since the leaves keep their own folders
puts "power_stage: writing build/layout/power_stage.gds, $stage_width x [snapped $stage_top] um"
select top cell
save power_stage
gds write ../power_stage.gds
quit -noprompt
