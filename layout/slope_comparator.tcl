# Slope comparator layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

set cell slope_comparator
file mkdir build/layout/$cell
cd build/layout/$cell
foreach stale [glob -nocomplain *.mag ../$cell.gds] {file delete $stale}

array set kit_name {
    nvt  sky130_fd_pr__nfet_05v0_nvt
    nmos sky130_fd_pr__nfet_g5v0d10v5
    pmos sky130_fd_pr__pfet_g5v0d10v5
}
array set poly_contact_offset {nvt 0.275 nmos 0.275 pmos 0.32}
set diff_contact_offset 0.145
set ring_margin 0.9
set unit_gap 0.6
set trunk_pitch 0.8

# Each unit: name, device, W, L, orientation (n as drawn, r turned), nets of
# the two diffusions and the gate in the order {first gate second}. The first
# diffusion is the left one when drawn as is and the top one when turned.
set rows(n) {
    output_n {
        m11   nmos 0.42 8   r {REF BIAS VSS}
        m14   nmos 0.42 8   r {OUTB OUTA VSS}
        m16   nmos 1    0.5 r {OUT OUTB VSS}
    }
    bazes_n {
        m10   nmos 4 4 n {NS BIAS VSS}
        dn8a  nvt  3 6 r {VSS VSS VSS}
        m8a   nvt  3 6 r {BIAS ACS NS}
        m9a   nvt  3 6 r {OUTA DCS NS}
        m9b   nvt  3 6 r {OUTA DCS NS}
        m8b   nvt  3 6 r {BIAS ACS NS}
        dn8b  nvt  3 6 r {VSS VSS VSS}
    }
    followers {
        dn1a  nvt  1 8 r {VSS VSS VSS}
        m1a   nvt  1 8 r {VDDA AC ACS}
        m2a   nvt  1 8 r {VDDA DCX DCS}
        m2b   nvt  1 8 r {VDDA DCX DCS}
        m1b   nvt  1 8 r {VDDA AC ACS}
        m1c   nvt  1 8 r {VDDA AC ACS}
        m2c   nvt  1 8 r {VDDA DCX DCS}
        m2d   nvt  1 8 r {VDDA DCX DCS}
        m1d   nvt  1 8 r {VDDA AC ACS}
        dn1b  nvt  1 8 r {VSS VSS VSS}
        dn3a  nmos 1 9 r {VSS VSS VSS}
        m3    nmos 1 9 r {ACS BIAS VSS}
        m4    nmos 1 9 r {DCS BIAS VSS}
        dn3b  nmos 1 9 r {VSS VSS VSS}
    }
    front_n {
        m17   nvt  2 2 n {P1 VB X}
        m20   nvt  4 2 n {VB VB W}
        m30   nmos 1 4 r {Z Z VSS}
        m31   nmos 1 4 r {DC Z VSS}
        dn23a nmos 1 8 r {VSS VSS VSS}
        m26a  nmos 1 8 r {Y N1 VSS}
        m23a  nmos 1 8 r {N1 N1 VSS}
        m25a  nmos 1 8 r {DCX N1 VSS}
        m25b  nmos 1 8 r {DCX N1 VSS}
        m23b  nmos 1 8 r {N1 N1 VSS}
        m26b  nmos 1 8 r {Y N1 VSS}
        dn23b nmos 1 8 r {VSS VSS VSS}
    }
}
set rows(p) {
    output_p {
        m12   pmos 1 2   r {VDDA REF REF}
        m13   pmos 1 2   r {VDDA REF OUTB}
        m15   pmos 2 0.5 r {VDDA OUTB OUT}
    }
    bazes_p {
        m5    pmos 4 4 n {PS BIAS VDDA}
        dp6a  pmos 8 2 n {VDDA VDDA VDDA}
        m6a   pmos 8 2 n {BIAS ACS PS}
        m7a   pmos 8 2 n {OUTA DCS PS}
        m7b   pmos 8 2 n {OUTA DCS PS}
        m6b   pmos 8 2 n {BIAS ACS PS}
        dp6b  pmos 8 2 n {VDDA VDDA VDDA}
    }
    front_p {
        m18   pmos 4    1  r {N1 VSS X}
        m21   pmos 8    1  n {W VSS VSS}
        m19   pmos 0.42 20 n {VB BIAS VDDA}
        m27   pmos 2    4  r {VDDA Y Y}
        m28   pmos 2    4  r {VDDA Y DC}
        dp22a pmos 2    8  r {VDDA VDDA VDDA}
        m29a  pmos 2    8  r {VDDA P1 Z}
        m22a  pmos 2    8  r {VDDA P1 P1}
        m24a  pmos 2    8  r {VDDA P1 DCX}
        m24b  pmos 2    8  r {VDDA P1 DCX}
        m22b  pmos 2    8  r {VDDA P1 P1}
        m29b  pmos 2    8  r {VDDA P1 Z}
        dp22b pmos 2    8  r {VDDA VDDA VDDA}
    }
}

# Channel trunks from bottom to top, with AC between the two supplies
set trunk_order {
    NS BIAS OUTA ACS DCS PS REF OUTB OUT VSS AC VDDA X DCX DC P1 N1 VB W Y Z
}

# Generate a unit with the kit's generator and leave it in a staging row, where
# no two copies of one device overlap
proc generate {name type w l orient} {
    global kit_name unit
    set staging [expr {1000 + 25 * [array size unit]}]
    box values 0 $staging 0 $staging
    magic::gencell sky130::$kit_name($type) $name w $w l $l nf 1 guard 0
    if {$orient eq "r"} {
        select cell $name
        clockwise 90
        select clear
    }
    lassign [bbox_of $name] x0 y0 x1 y1
    dict set unit($name) size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    dict set unit($name) spec [list $type $w $l $orient]
}

proc place_center {name x y} {
    global unit
    lassign [bbox_of $name] x0 y0 x1 y1
    select cell $name
    shift_selection [expr {$x - ($x0 + $x1) / 2.0}] [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
    dict set unit($name) center [list [snapped $x] [snapped $y]]
}

# Find the contact point of one terminal. Both diffusions of a turned unit can
# leave the same way, so their contacts sit either side of the centre line.
proc pin {name terminal direction} {
    global unit poly_contact_offset diff_contact_offset
    lassign [dict get $unit($name) spec] type w l orient
    lassign [dict get $unit($name) center] cx cy
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set gate_offset [expr {$w / 2.0 + $poly_contact_offset($type)}]
    set diff_offset [expr {$l / 2.0 + $diff_contact_offset}]
    if {$orient eq "n"} {
        switch $terminal {
            first  {return [list [expr {$cx - $diff_offset}] $cy]}
            second {return [list [expr {$cx + $diff_offset}] $cy]}
            gate   {return [list $cx [expr {$cy + $sign * $gate_offset}]]}
        }
    }
    set spread [expr {$w >= 1 ? min($w / 4.0, 1.0) : 0.0}]
    switch $terminal {
        first  {return [list [expr {$cx - $spread}] [expr {$cy + $diff_offset}]]}
        second {return [list [expr {$cx + $spread}] [expr {$cy - $diff_offset}]]}
        gate   {return [list [expr {$cx - $gate_offset}] [expr {$cy + $sign * max($l / 2.0 - 0.3, 0.0)}]]}
    }
}

# Tie one point to its trunk or to its row's rail. NMOS terminals rise to the
# metal 3 trunks on metal 2 and PMOS terminals drop on metal 4, so the two never
# meet in the channel.
proc hook {side x y net} {
    global rail trunk_y trunk_x
    if {$side eq "n" && $net eq "VSS"} {
        via via1 $x $y
        vertical m2 $x $y $rail(n_outer) 0.2
        via via1 $x $rail(n_outer)
    } elseif {$side eq "p" && $net eq "VDDA"} {
        via via1 $x $y
        vertical m2 $x $y $rail(p_outer) 0.2
        via via1 $x $rail(p_outer)
    } elseif {$side eq "n"} {
        via via1 $x $y
        vertical m2 $x $y $trunk_y($net) 0.2
        via via2 $x $trunk_y($net)
        lappend trunk_x($net) $x
    } else {
        via via1 $x $y
        via via2 $x $y
        via via3 $x $y
        rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
        vertical m4 $x $y $trunk_y($net) 0.3
        via via3 $x $trunk_y($net)
        lappend trunk_x($net) $x
    }
}

proc wire_unit {side name nets} {
    foreach terminal {first gate second} net $nets {
        if {$side eq "n"} {
            set direction [expr {$net eq "VSS" ? "down" : "up"}]
        } else {
            set direction [expr {$net eq "VDDA" ? "up" : "down"}]
        }
        lassign [pin $name $terminal $direction] x y
        hook $side $x $y $net
    }
}

load $cell
units microns
snap internal

# Generate every unit
puts "slope_comparator: generating units"
foreach side {n p} {
    set height($side) 0
    foreach {group units} $rows($side) {
        foreach {name type w l orient nets} $units {
            generate $name $type $w $l $orient
            set height($side) [expr {max($height($side), [lindex [dict get $unit($name) size] 1])}]
        }
    }
}

# Set the rows and the channel between them
set rail(n_outer) [snapped [expr {-$height(n) / 2.0 - $ring_margin}]]
set rail(n_inner) [snapped [expr {$height(n) / 2.0 + $ring_margin}]]
set index 0
foreach net $trunk_order {
    set trunk_y($net) [snapped [expr {$rail(n_inner) + 1.2 + $index * $trunk_pitch}]]
    set trunk_x($net) {}
    incr index
}
set rail(p_inner) [snapped [expr {$trunk_y([lindex $trunk_order end]) + 1.2}]]
set row_y(n) 0
set row_y(p) [snapped [expr {$rail(p_inner) + $ring_margin + $height(p) / 2.0}]]
set rail(p_outer) [snapped [expr {$rail(p_inner) + $height(p) + 2 * $ring_margin}]]
set channel_y [snapped [expr {($rail(n_inner) + $rail(p_inner)) / 2.0}]]

# Place the units in their groups and wire each terminal
puts "slope_comparator: placing and wiring units"
foreach side {n p} {
    set cursor 0
    set ring_x($side) [list $cursor]
    foreach {group units} $rows($side) {
        set cursor [expr {$cursor + $ring_margin - $unit_gap}]
        foreach {name type w l orient nets} $units {
            set width [lindex [dict get $unit($name) size] 0]
            set cursor [expr {$cursor + $unit_gap}]
            place_center $name [expr {$cursor + $width / 2.0}] $row_y($side)
            set cursor [expr {$cursor + $width}]
            wire_unit $side $name $nets
        }
        set cursor [snapped [expr {$cursor + $ring_margin}]]
        lappend ring_x($side) $cursor
    }
}

# Draw a guard ring around each group, with metal on both long sides. The
# substrate ring's diffusion is widened to 0.41 um first, because the kit's
# narrow ring gets a thick-oxide strip under the 0.6 um minimum width wherever
# no device lies close to it.
puts "slope_comparator: drawing guard rings"
foreach {side procedure inner outer} [list \
        n sky130::mvsubconn_guard_draw $rail(n_inner) $rail(n_outer) \
        p sky130::mvnwell_draw $rail(p_inner) $rail(p_outer)] {
    foreach left [lrange $ring_x($side) 0 end-1] right [lrange $ring_x($side) 1 end] {
        if {$side eq "n"} {
            foreach y [list $inner $outer] {
                horizontal mvpsd $y [expr {$left - 0.205}] [expr {$right + 0.205}] 0.41
            }
            foreach x [list $left $right] {
                vertical mvpsd $x $outer $inner 0.41
            }
        }
        set_box $left $inner $right $outer
        kit_draw $procedure
    }
    set left [lindex $ring_x($side) 0]
    set right [lindex $ring_x($side) end]
    foreach y [list $inner $outer] {
        set_box [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
        kit_draw sky130::mcon_draw
        horizontal m1 $y $left $right 0.4
    }
}

# Tie the supply trunks to the rings' inner sides
set riser_x [expr {[lindex $ring_x(n) 0] + 0.5}]
via via1 $riser_x $rail(n_inner)
vertical m2 $riser_x $rail(n_inner) $trunk_y(VSS) 0.2
via via2 $riser_x $trunk_y(VSS)
lappend trunk_x(VSS) $riser_x
via via1 $riser_x $rail(p_inner)
vertical m2 $riser_x $trunk_y(VDDA) $rail(p_inner) 0.2
via via2 $riser_x $trunk_y(VDDA)
lappend trunk_x(VDDA) $riser_x

# Place the input resistor level with the channel, beside the mirror families,
# as ten stripes of 11 um joined in series by metal
puts "slope_comparator: placing R1 and C1"
set stripes 10
set stripe_pitch 0.83
set head_offset 6.5
set resistor_left [expr {max([lindex $ring_x(n) end], [lindex $ring_x(p) end]) + 1.5}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l 11 nx $stripes snake 0 guard 0
lassign [bbox_of r1] x0 y0 x1 y1
set resistor_x [snapped [expr {$resistor_left + ($x1 - $x0) / 2.0}]]
select cell r1
shift_selection [expr {$resistor_x - ($x0 + $x1) / 2.0}] [expr {$channel_y - ($y0 + $y1) / 2.0}]
select clear
for {set index 0} {$index < $stripes - 1} {incr index} {
    set x [expr {$resistor_x + ($index - ($stripes - 1) / 2.0) * $stripe_pitch}]
    set y [expr {$index % 2 == 0 ? $channel_y - $head_offset : $channel_y + $head_offset}]
    horizontal m1 $y $x [expr {$x + $stripe_pitch}] 0.3
}
set resistor_end(DCX) [expr {$resistor_x - ($stripes - 1) / 2.0 * $stripe_pitch}]
set resistor_end(DC) [expr {$resistor_x + ($stripes - 1) / 2.0 * $stripe_pitch}]
foreach net {DCX DC} {
    set x $resistor_end($net)
    set y [expr {$channel_y + $head_offset}]
    via via1 $x $y
    vertical m2 $x $y $trunk_y($net) 0.2
    via via2 $x $trunk_y($net)
    lappend trunk_x($net) $x
}

# Place the slope capacitor beyond it. X reaches the bottom plate on metal 3
# and AC the top plate on metal 4.
set capacitor_left [expr {$resistor_left + ($x1 - $x0) + 2.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 17 l 17
lassign [bbox_of c1] x0 y0 x1 y1
select cell c1
shift_selection [expr {$capacitor_left - $x0}] [expr {$channel_y - ($y0 + $y1) / 2.0}]
select clear
lappend trunk_x(X) [expr {$capacitor_left + 0.5}]
set ac_via [expr {$capacitor_left - 2.2}]
via via3 $ac_via $trunk_y(AC)
horizontal m4 $trunk_y(AC) [expr {$ac_via - 0.2}] [expr {$capacitor_left + 1.2}] 0.4
lappend trunk_x(AC) $ac_via

# Draw the trunks
puts "slope_comparator: drawing trunks"
foreach net $trunk_order {
    if {[llength $trunk_x($net)] < 2} {
        error "net $net has [llength $trunk_x($net)] connection"
    }
    set xs [lsort -real $trunk_x($net)]
    horizontal m3 $trunk_y($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.4
}

# Label the ports
set left_edge [lindex $ring_x(n) 0]
set_box [expr {$left_edge + 0.3}] [expr {$rail(p_outer) - 0.2}] [expr {$left_edge + 1.3}] [expr {$rail(p_outer) + 0.2}]
label VDDA c metal1
port make 1
set_box [expr {$left_edge + 0.3}] [expr {$rail(n_outer) - 0.2}] [expr {$left_edge + 1.3}] [expr {$rail(n_outer) + 0.2}]
label VSS c metal1
port make 2
set index 3
foreach net {AC DC OUT} {
    set x [lindex [lsort -real $trunk_x($net)] 0]
    set_box [expr {$x - 0.25}] [expr {$trunk_y($net) - 0.2}] [expr {$x + 0.25}] [expr {$trunk_y($net) + 0.2}]
    label $net c metal3
    port make $index
    incr index
}

# Save the cells and write the GDS
puts "slope_comparator: writing build/layout/$cell.gds"
select top cell
cellname delete (UNNAMED)
writeall force
gds write ../$cell.gds
quit -noprompt
