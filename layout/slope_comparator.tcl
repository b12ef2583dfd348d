# Slope comparator layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# Each column holds the NMOS groups and the PMOS groups that face each other
# across the channel, from left to right. Units are written as in drawing.tcl.
set columns {
    front {
        front_n VSS {
            m17   nvt  2   2    1 n {P1 VB X}
            m20   nvt  4   2    1 n {VB VB W}
            dn30a nmos 1.5 6    1 r {VSS VSS VSS}
            m30   nmos 1.5 6    1 r {Z Z VSS}
            m31   nmos 1.5 6    1 r {DC Z VSS}
            dn30b nmos 1.5 6    1 r {VSS VSS VSS}
            dn23a nmos 1.5 12   1 r {VSS VSS VSS}
            m26a  nmos 1.5 12   1 r {Y N1 VSS}
            m23a  nmos 1.5 12   1 r {N1 N1 VSS}
            m25a  nmos 1.5 12   1 r {DCX N1 VSS}
            m25b  nmos 1.5 12   1 r {DCX N1 VSS}
            m23b  nmos 1.5 12   1 r {N1 N1 VSS}
            m26b  nmos 1.5 12   1 r {Y N1 VSS}
            dn23b nmos 1.5 12   1 r {VSS VSS VSS}
        }
    } {
        front_p VDDA {
            m18   pmos 4    1  1 r {N1 VSS X}
            m21   pmos 8    1  1 n {W VSS VSS}
            m19   pmos 0.42 20 1 n {VB BIAS VDDA}
            dp27a pmos 3    6  1 r {VDDA VDDA VDDA}
            m27   pmos 3    6  1 r {VDDA Y Y}
            m28   pmos 3    6  1 r {VDDA Y DC}
            dp27b pmos 3    6  1 r {VDDA VDDA VDDA}
            dp22a pmos 2    8  1 r {VDDA VDDA VDDA}
            m29a  pmos 2    8  1 r {VDDA P1 Z}
            m22a  pmos 2    8  1 r {VDDA P1 P1}
            m24a  pmos 2    8  1 r {VDDA P1 DCX}
            m24b  pmos 2    8  1 r {VDDA P1 DCX}
            m22b  pmos 2    8  1 r {VDDA P1 P1}
            m29b  pmos 2    8  1 r {VDDA P1 Z}
            dp22b pmos 2    8  1 r {VDDA VDDA VDDA}
        }
    }
    followers {
        followers VSS {
            dn1a  nvt  1.5  12   1 r {VSS VSS VSS}
            m1a   nvt  1.5  12   1 r {VDDA AC ACS}
            m2a   nvt  1.5  12   1 r {VDDA DCX DCS}
            m2b   nvt  1.5  12   1 r {VDDA DCX DCS}
            m1b   nvt  1.5  12   1 r {VDDA AC ACS}
            m1c   nvt  1.5  12   1 r {VDDA AC ACS}
            m2c   nvt  1.5  12   1 r {VDDA DCX DCS}
            m2d   nvt  1.5  12   1 r {VDDA DCX DCS}
            m1d   nvt  1.5  12   1 r {VDDA AC ACS}
            dn1b  nvt  1.5  12   1 r {VSS VSS VSS}
            dn3a  nmos 0.75 13.5 1 r {VSS VSS VSS}
            m3a   nmos 0.75 13.5 1 r {ACS BIAS VSS}
            m4a   nmos 0.75 13.5 1 r {DCS BIAS VSS}
            m4b   nmos 0.75 13.5 1 r {DCS BIAS VSS}
            m3b   nmos 0.75 13.5 1 r {ACS BIAS VSS}
            dn3b  nmos 0.75 13.5 1 r {VSS VSS VSS}
        }
    } {}
    bazes {
        bazes_n VSS {
            m10   nmos 2.5  4   1 n {NS BIAS VSS}
            dn8a  nvt  3    6   1 r {VSS VSS VSS}
            m8a   nvt  3    6   1 r {BIAS ACS NS}
            m9a   nvt  3    6   1 r {OUTA DCS NS}
            m9b   nvt  3    6   1 r {OUTA DCS NS}
            m8b   nvt  3    6   1 r {BIAS ACS NS}
            dn8b  nvt  3    6   1 r {VSS VSS VSS}
            m14   nmos 0.42 3   1 r {OUTB OUTA VSS}
            m11   nmos 0.42 3   1 r {REF BIAS VSS}
            m16   nmos 1    0.5 1 r {OUT OUTB VSS}
        }
    } {
        bazes_p VDDA {
            m5    pmos 4 4   1 n {PS BIAS VDDA}
            dp6a  pmos 8 2   1 n {VDDA VDDA VDDA}
            m6a   pmos 8 2   1 n {BIAS ACS PS}
            m7    pmos 8 2   2 n {PS DCS OUTA}
            m6b   pmos 8 2   1 n {PS ACS BIAS}
            dp6b  pmos 8 2   1 n {VDDA VDDA VDDA}
            m13   pmos 2 2   1 r {VDDA REF OUTB}
            m12   pmos 1 2   1 r {VDDA REF REF}
            m15   pmos 2 0.5 1 r {VDDA OUTB OUT}
        }
    }
}

# Claim channel tracks in this order, lowest track first
set net_order {
    OUTA BIAS ACS DCS PS OUTB REF OUT VDDA VSS X DCX AC DC N1 P1 VB W Y Z
}

# Keep the tracks beside OUTA free and run it on thin metal, and run the
# NMOS tail node below its own row, to keep the Bazes output's load low
set quiet_nets {OUTA}
set trunk_width(OUTA) 0.3
set hook_width(n,OUTA) 0.14
set row_nets {NS}
set facing {{m7} {m9a m9b}}

set r1_length 94
set r1_stripes 10
set stripe_pitch 0.83
set passive_ring_space 1.5
set column_gap 1.0

start_cell slope_comparator

# Generate units and passives
puts "slope_comparator: generating units"
array set height {n 0 p 0}
foreach {column n_groups p_groups} $columns {
    foreach side {n p} groups [list $n_groups $p_groups] {
        foreach {group supply units} $groups {
            foreach {name type w l nf orient nets} $units {
                generate $name $type $w $l $nf $orient
                set height($side) [expr {max($height($side), [lindex [unit_size $name] 1])}]
            }
        }
    }
}
set stripe_length [snapped [expr {double($r1_length) / $r1_stripes}]]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l $stripe_length nx $r1_stripes snake 0 guard 0
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 17 l 17

# Flip C1 so that its bottom plate rises to metal 4 on the left, clear of
# the AC strap that leaves the top plate on the right
select cell c1
sideways
select clear
lassign [bbox_of c1] x0 y0 x1 y1
set capacitor_size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
lassign [bbox_of r1] x0 y0 x1 y1
set resistor_size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

# Set the passives from x = 0, each in a ring of its own
set capacitor_ring_left 0
set capacitor_x [expr {$capacitor_ring_left + $passive_ring_space + [lindex $capacitor_size 0] / 2.0}]
set capacitor_ring_right [snapped [expr {$capacitor_x + [lindex $capacitor_size 0] / 2.0 + $passive_ring_space}]]
set resistor_ring_left [expr {$capacitor_ring_right + $well_gap}]
set resistor_x [snapped [expr {$resistor_ring_left + $passive_ring_space + [lindex $resistor_size 0] / 2.0}]]
set resistor_ring_right [snapped [expr {$resistor_x + [lindex $resistor_size 0] / 2.0 + $passive_ring_space}]]
set head_offset [expr {$stripe_length / 2.0 + 1.0}]
set resistor_end(DCX) [expr {$resistor_x - ($r1_stripes - 1) / 2.0 * $stripe_pitch}]
set resistor_end(DC) [expr {$resistor_x + ($r1_stripes - 1) / 2.0 * $stripe_pitch}]
set ac_via [expr {$capacitor_x + [lindex $capacitor_size 0] / 2.0 + 2.2}]

# Set the units of each column from a common left edge, then slide the PMOS
# groups so that the pairs named in facing sit over each other. A ring that
# cannot abut its neighbour stands off by the well spacing.
puts "slope_comparator: placing columns"
proc lay_groups {side groups left} {
    global unit ring_margin unit_gap
    set spans {}
    foreach {group supply units} $groups {
        set x [expr {$left + $ring_margin - $unit_gap($side)}]
        foreach {name type w l nf orient nets} $units {
            set width [lindex [unit_size $name] 0]
            set x [expr {$x + $unit_gap($side)}]
            dict set unit($name) center [list [snapped [expr {$x + $width / 2.0}]] 0]
            dict set unit($name) side $side
            dict set unit($name) nets $nets
            dict set unit($name) supply $supply
            set x [expr {$x + $width}]
        }
        set right [snapped [expr {$x + $ring_margin}]]
        lappend spans [list $side $left $right $supply]
        set left $right
    }
    return $spans
}
proc mean_x {names} {
    global unit
    set sum 0
    foreach name $names {
        set sum [expr {$sum + [lindex [dict get $unit($name) center] 0]}]
    }
    return [expr {$sum / [llength $names]}]
}
set cursor(n) [expr {$resistor_ring_right + $well_gap}]
set cursor(p) $cursor(n)
set spans {}
foreach {column n_groups p_groups} $columns {
    set start 0
    foreach side {n p} groups [list $n_groups $p_groups] {
        if {[llength $groups] > 0} {set start [expr {max($start, $cursor($side) + $column_gap)}]}
    }
    foreach side {n p} groups [list $n_groups $p_groups] {
        if {[llength $groups] == 0} {continue}
        set left $start
        if {$left - $cursor($side) < $well_gap} {set left $cursor($side)}
        set column_spans [lay_groups $side $groups $left]
        lassign $facing upper lower
        if {$side eq "p" && [info exists unit([lindex $upper 0])] && [dict exists $unit([lindex $upper 0]) side]
                && [dict exists $unit([lindex $lower 0]) side]} {
            set shift [snapped [expr {[mean_x $lower] - [mean_x $upper]}]]
            if {$shift > 0} {
                set column_spans [lay_groups $side $groups [expr {$left + $shift}]]
            }
        }
        set spans [concat $spans $column_spans]
        set cursor($side) [lindex $column_spans end 2]
    }
}
set rows_right [expr {max($cursor(n), $cursor(p))}]

# Collect where each net meets the channel
proc reach {net x} {
    global reach_x
    lappend reach_x($net) $x
}
foreach name [array names unit] {
    if {![dict exists $unit($name) nets]} {continue}
    set side [dict get $unit($name) side]
    set supply [dict get $unit($name) supply]
    foreach terminal {first gate second} net [dict get $unit($name) nets] {
        if {$net eq $supply} {continue}
        foreach point [pins $name $terminal [expr {$side eq "n" ? "up" : "down"}]] {
            reach $net [lindex $point 0]
        }
        lassign [dict get $unit($name) spec] type w l nf
        if {$side eq "p" && $nf > 1 && $terminal eq "gate"} {
            reach $net [expr {[lindex $point 0] + $l / 2.0 + $diff_contact_offset}]
        }
    }
}
reach X [expr {$capacitor_x + [lindex $capacitor_size 0] / 2.0 - 0.5}]
reach AC $ac_via
reach DCX $resistor_end(DCX)
reach DC $resistor_end(DC)

# Tie the follower drains to VDDA at the Bazes PMOS ring and the PMOS gates
# held low to VSS at the front NMOS ring
foreach span $spans {
    lassign $span side left right supply
    if {$side eq "p" && ![info exists supply_riser(VDDA)] && $left > [lindex [lsort -real $reach_x(VDDA)] end]} {
        set supply_riser(VDDA) [expr {$left + 0.4}]
    }
    if {$side eq "n" && ![info exists supply_riser(VSS)]} {
        set supply_riser(VSS) [expr {$left + 0.4}]
    }
}
foreach net {VDDA VSS} {reach $net $supply_riser($net)}

# Give OUT a riser past the last ring, up to the top edge
set out_riser [expr {$rows_right + 1.0}]
reach OUT $out_riser

# Share tracks between nets whose spans do not overlap. A quiet net also
# keeps the tracks on both sides of its own span free.
proc track_free {track low high} {
    global track_spans
    if {$track < 0} {return 0}
    if {![info exists track_spans($track)]} {return 1}
    foreach {other_low other_high} $track_spans($track) {
        if {$low < $other_high + 0.6 && $high > $other_low - 0.6} {return 0}
    }
    return 1
}
set track_count 0
foreach net $net_order {
    set xs [lsort -real $reach_x($net)]
    set low [expr {[lindex $xs 0] - 0.25}]
    set high [expr {[lindex $xs end] + 0.25}]
    set quiet [expr {$net in $quiet_nets}]
    for {set track 0} {1} {incr track} {
        if {![track_free $track $low $high]} {continue}
        if {!$quiet || ([track_free [expr {$track - 1}] $low $high] && [track_free [expr {$track + 1}] $low $high]
                && [track_free [expr {$track + 2}] $low $high])} {break}
    }
    set claimed [expr {$quiet ? [list [expr {$track - 1}] $track [expr {$track + 1}] [expr {$track + 2}]] : $track}]
    foreach each $claimed {
        lappend track_spans($each) $low $high
    }
    set track_of($net) $track
    set track_count [expr {max($track_count, [lindex $claimed end] + 1)}]
}
puts "slope_comparator: [llength $net_order] nets on $track_count tracks"

# Set the rails and tracks from the row heights, and run each row net on
# metal 3 below the lowest unit that it reaches
set rail(n_outer) [snapped [expr {-$height(n) / 2.0 - $ring_margin}]]
set rail(n_inner) [snapped [expr {$height(n) / 2.0 + $ring_margin}]]
set track_pitch [expr {0.4 + $trunk_space}]
set first_track [expr {$rail(n_inner) + 1.0}]
foreach net $net_order {
    set trunk_y($net) [snapped [expr {$first_track + $track_of($net) * $track_pitch}]]
    set trunk_x($net) {}
}
foreach net $row_nets {
    set bottom $height(n)
    foreach name [array names unit] {
        if {[dict exists $unit($name) nets] && $net in [dict get $unit($name) nets]} {
            set bottom [expr {min($bottom, $height(n) / 2.0 - [lindex [unit_size $name] 1])}]
        }
    }
    set trunk_y($net) [snapped [expr {$bottom - 0.8}]]
    set trunk_x($net) {}
}
set rail(p_inner) [snapped [expr {$first_track + ($track_count - 1) * $track_pitch + 1.2}]]
set row_y(n) 0
set row_y(p) [snapped [expr {$rail(p_inner) + $ring_margin + $height(p) / 2.0}]]
set rail(p_outer) [snapped [expr {$rail(p_inner) + $height(p) + 2 * $ring_margin}]]
set passive_top [expr {$rail(p_outer) - 1.5}]
set passive_y [snapped [expr {($rail(n_outer) + $passive_top) / 2.0}]]
foreach net {X AC} {
    if {abs($trunk_y($net) - $passive_y) > [lindex $capacitor_size 1] / 2.0 - 1.5} {
        error "slope_comparator: the $net track misses C1"
    }
}

# Wire a PMOS unit of several fingers from the channel ends of its contact
# strips. Its gate drops from under the first poly finger, because the first
# diffusion drops at the strap's end.
proc wire_fingers {name nets supply} {
    global unit diff_contact_offset
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign $nets first gate second
    strap_gates $name down
    foreach terminal {first second} net [list $first $second] {
        foreach point [pins $name $terminal down] {
            lassign $point x y
            hook p $x [expr {$y - $w / 2.0 + 0.4}] $net $supply
        }
    }
    lassign [lindex [pins $name gate down] 0] x y
    hook p [expr {$x + $l / 2.0 + $diff_contact_offset}] $y $gate $supply
}

# Place and wire every unit, each against the channel edge of its row
puts "slope_comparator: placing and wiring units"
foreach {column n_groups p_groups} $columns {
    foreach side {n p} groups [list $n_groups $p_groups] {
        foreach {group supply units} $groups {
            foreach {name type w l nf orient nets} $units {
                lassign [dict get $unit($name) center] x y
                set slack [expr {($height($side) - [lindex [unit_size $name] 1]) / 2.0}]
                place_center $name $x [expr {$side eq "n" ? $row_y(n) + $slack : $row_y(p) - $slack}]
                if {$side eq "p" && $nf > 1} {
                    wire_fingers $name $nets $supply
                } else {
                    wire_unit $side $name $nets $supply
                }
            }
        }
    }
}

# Draw the rings of the rows, with metal 1 along both long sides
puts "slope_comparator: drawing guard rings"
set runs {}
foreach span $spans {
    lassign $span side left right supply
    lassign [lindex $runs end] run_side run_left run_right run_supply
    if {[llength $runs] > 0 && $run_side eq $side && $run_right == $left} {
        lset runs end 2 $right
    } else {
        lappend runs $span
    }
}
foreach run $runs {
    lassign $run side left right supply
    ring_box $side $left $rail(${side}_inner) $right $rail(${side}_outer)
}
riser n $supply_riser(VSS) VSS
riser p $supply_riser(VDDA) VDDA

# Place R1 as stripes joined in series by metal 1, both ends at the top
puts "slope_comparator: placing R1 and C1"
move_center r1 $resistor_x $passive_y
for {set index 0} {$index < $r1_stripes - 1} {incr index} {
    set x [expr {$resistor_end(DCX) + $index * $stripe_pitch}]
    set y [expr {$index % 2 == 0 ? $passive_y - $head_offset : $passive_y + $head_offset}]
    horizontal m1 $y $x [expr {$x + $stripe_pitch}] 0.3
}
set head_y [expr {$passive_y + $head_offset}]
foreach net {DCX DC} {
    via via1 $resistor_end($net) $head_y
}
vertical m2 $resistor_end(DCX) $head_y $trunk_y(DCX) 0.2
via via2 $resistor_end(DCX) $trunk_y(DCX)
lappend trunk_x(DCX) $resistor_end(DCX)
vertical m2 $resistor_end(DC) $head_y $trunk_y(DC) 0.2
via via2 $resistor_end(DC) $trunk_y(DC)
lappend trunk_x(DC) $resistor_end(DC)

# Place C1 beside it. X meets the bottom plate on metal 3 and AC the top
# plate on metal 4, with the AC via kept 2.2 um off the bottom plate.
move_center c1 $capacitor_x $passive_y
lappend trunk_x(X) [expr {$capacitor_x + [lindex $capacitor_size 0] / 2.0 - 0.5}]
via via3 $ac_via $trunk_y(AC)
horizontal m4 $trunk_y(AC) [expr {$capacitor_x + [lindex $capacitor_size 0] / 2.0 - 1.2}] [expr {$ac_via + 0.2}] 0.4
lappend trunk_x(AC) $ac_via

# Ring each passive, tied to VSS along the bottom strap
ring_box n $capacitor_ring_left $rail(n_outer) $capacitor_ring_right $passive_top
ring_box n $resistor_ring_left $rail(n_outer) $resistor_ring_right $passive_top

puts "slope_comparator: drawing trunks"
lappend trunk_x(OUT) $out_riser
draw_trunks [concat $net_order $row_nets]

# Run both supplies along the full width as metal 1 straps
set cell_left [expr {$capacitor_ring_left - 0.5}]
set cell_right [expr {$out_riser + 1.0}]
horizontal m1 $rail(n_outer) $cell_left $cell_right 1.0
horizontal m1 $rail(p_outer) $cell_left $cell_right 1.0
set top [expr {$rail(p_outer) + 1.0}]

# Take AC, DC and OUT to the top edge
vertical m4 $capacitor_x $passive_y $top 1.0
vertical m2 $resistor_end(DC) $head_y $top 0.4
via via3 $out_riser $trunk_y(OUT)
vertical m4 $out_riser $trunk_y(OUT) $top 0.4

# Label the ports
puts "slope_comparator: labelling ports"
port_label VDDA metal1 $cell_left [expr {$rail(p_outer) - 0.5}] $cell_right [expr {$rail(p_outer) + 0.5}] 1
port_label VSS metal1 $cell_left [expr {$rail(n_outer) - 0.5}] $cell_right [expr {$rail(n_outer) + 0.5}] 2
port_label AC metal4 [expr {$capacitor_x - 0.5}] [expr {$top - 0.5}] [expr {$capacitor_x + 0.5}] $top 3
port_label DC metal2 [expr {$resistor_end(DC) - 0.2}] [expr {$top - 0.5}] [expr {$resistor_end(DC) + 0.2}] $top 4
port_label OUT metal4 [expr {$out_riser - 0.2}] [expr {$top - 0.5}] [expr {$out_riser + 0.2}] $top 5

finish_cell
