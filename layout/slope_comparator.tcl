# Slope comparator layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# Each group: name, supply of its ring, and its units. Each unit: name, device,
# W, L, fingers, orientation (n as drawn, r turned), and the nets of the first
# diffusion, the gate and the second diffusion. The first diffusion is the left
# one when drawn as is and the top one when turned.
set rows(n) {
    output_n VSS {
        m11   nmos 0.42 8 1 r {REF BIAS VSS}
        m14   nmos 0.42 8 1 r {OUTB OUTA VSS}
        m16   nmos 1    0.5 1 r {OUT OUTB VSS}
    }
    bazes_n VSS {
        m10   nmos 4 4 1 n {NS BIAS VSS}
        dn8a  nvt  3 6 1 r {VSS VSS VSS}
        m8a   nvt  3 6 1 r {BIAS ACS NS}
        m9a   nvt  3 6 1 r {OUTA DCS NS}
        m9b   nvt  3 6 1 r {OUTA DCS NS}
        m8b   nvt  3 6 1 r {BIAS ACS NS}
        dn8b  nvt  3 6 1 r {VSS VSS VSS}
    }
    followers VSS {
        dn1a  nvt  1 8 1 r {VSS VSS VSS}
        m1a   nvt  1 8 1 r {VDDA AC ACS}
        m2a   nvt  1 8 1 r {VDDA DCX DCS}
        m2b   nvt  1 8 1 r {VDDA DCX DCS}
        m1b   nvt  1 8 1 r {VDDA AC ACS}
        m1c   nvt  1 8 1 r {VDDA AC ACS}
        m2c   nvt  1 8 1 r {VDDA DCX DCS}
        m2d   nvt  1 8 1 r {VDDA DCX DCS}
        m1d   nvt  1 8 1 r {VDDA AC ACS}
        dn1b  nvt  1 8 1 r {VSS VSS VSS}
        dn3a  nmos 1 9 1 r {VSS VSS VSS}
        m3    nmos 1 9 1 r {ACS BIAS VSS}
        m4    nmos 1 9 1 r {DCS BIAS VSS}
        dn3b  nmos 1 9 1 r {VSS VSS VSS}
    }
    front_n VSS {
        m17   nvt  2 2 1 n {P1 VB X}
        m20   nvt  4 2 1 n {VB VB W}
        m30   nmos 1 4 1 r {Z Z VSS}
        m31   nmos 1 4 1 r {DC Z VSS}
        dn23a nmos 1 8 1 r {VSS VSS VSS}
        m26a  nmos 1 8 1 r {Y N1 VSS}
        m23a  nmos 1 8 1 r {N1 N1 VSS}
        m25a  nmos 1 8 1 r {DCX N1 VSS}
        m25b  nmos 1 8 1 r {DCX N1 VSS}
        m23b  nmos 1 8 1 r {N1 N1 VSS}
        m26b  nmos 1 8 1 r {Y N1 VSS}
        dn23b nmos 1 8 1 r {VSS VSS VSS}
    }
}
set rows(p) {
    output_p VDDA {
        m12   pmos 1 2 1 r {VDDA REF REF}
        m13   pmos 1 2 1 r {VDDA REF OUTB}
        m15   pmos 2 0.5 1 r {VDDA OUTB OUT}
    }
    bazes_p VDDA {
        m5    pmos 4 4 1 n {PS BIAS VDDA}
        dp6a  pmos 8 2 1 n {VDDA VDDA VDDA}
        m6a   pmos 8 2 1 n {BIAS ACS PS}
        m7a   pmos 8 2 1 n {OUTA DCS PS}
        m7b   pmos 8 2 1 n {OUTA DCS PS}
        m6b   pmos 8 2 1 n {BIAS ACS PS}
        dp6b  pmos 8 2 1 n {VDDA VDDA VDDA}
    }
    front_p VDDA {
        m18   pmos 4    1 1 r {N1 VSS X}
        m21   pmos 8    1 1 n {W VSS VSS}
        m19   pmos 0.42 20 1 n {VB BIAS VDDA}
        m27   pmos 2    4 1 r {VDDA Y Y}
        m28   pmos 2    4 1 r {VDDA Y DC}
        dp22a pmos 2    8 1 r {VDDA VDDA VDDA}
        m29a  pmos 2    8 1 r {VDDA P1 Z}
        m22a  pmos 2    8 1 r {VDDA P1 P1}
        m24a  pmos 2    8 1 r {VDDA P1 DCX}
        m24b  pmos 2    8 1 r {VDDA P1 DCX}
        m22b  pmos 2    8 1 r {VDDA P1 P1}
        m29b  pmos 2    8 1 r {VDDA P1 Z}
        dp22b pmos 2    8 1 r {VDDA VDDA VDDA}
    }
}

# Channel trunks from bottom to top, with AC between the two supplies
set trunk_order {
    NS BIAS OUTA ACS DCS PS REF OUTB OUT VSS AC VDDA X DCX DC P1 N1 VB W Y Z
}

start_cell slope_comparator

puts "slope_comparator: generating units"
lay_rows $trunk_order
set channel_y [snapped [expr {($rail(n_inner) + $rail(p_inner)) / 2.0}]]

puts "slope_comparator: placing and wiring units"
set spans [place_rows]

puts "slope_comparator: drawing guard rings"
set rails [draw_rings $spans]

# Place the input resistor level with the channel, beside the mirror families,
# as ten stripes of 11 um joined in series by metal
puts "slope_comparator: placing R1 and C1"
set stripes 10
set stripe_pitch 0.83
set head_offset 6.5
set row_right 0
foreach span $spans {
    set row_right [expr {max($row_right, [lindex $span 2])}]
}
set resistor_left [expr {$row_right + 1.5}]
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

puts "slope_comparator: drawing trunks"
draw_trunks $trunk_order

# Label the ports
set left_edge 0
set_box [expr {$left_edge + 0.3}] [expr {$rail(p_outer) - 0.2}] [expr {$left_edge + 1.3}] [expr {$rail(p_outer) + 0.2}]
label VDDA c metal1
port make 1
set_box [expr {$left_edge + 0.3}] [expr {$rail(n_outer) - 0.2}] [expr {$left_edge + 1.3}] [expr {$rail(n_outer) + 0.2}]
label VSS c metal1
port make 2
set index 3
foreach net {AC DC OUT} {
    trunk_port $net $index
    incr index
}

finish_cell
