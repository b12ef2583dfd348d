# Switch driver layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

set cell switch_driver
file mkdir build/layout/$cell
cd build/layout/$cell
foreach stale [glob -nocomplain *.mag ../$cell.gds] {file delete $stale}

array set kit_name {
    nmos sky130_fd_pr__nfet_g5v0d10v5
    pmos sky130_fd_pr__pfet_g5v0d10v5
}
array set poly_contact_offset {nmos 0.275 pmos 0.32}
set diff_contact_offset 0.145
set ring_margin 0.9
array set unit_gap {n 0.6 p 1.2}
set well_gap 4.0
set jog 0.55
set trunk_space 0.4

# Each group: name, supply of its ring, and its units. Each unit: name, device,
# W a finger, L, fingers, and the nets of the left diffusions, the gate and the
# right diffusions. With several fingers the left net takes both ends.
set rows(n) {
    inputs_n VSS {
        mwi2  nmos 1    0.5 1 {winb WATCH VSS}
        mci2  nmos 1    0.5 1 {VSS CHARGE cinb}
    }
    shifters_n VSS {
        mwk1  nmos 0.42 4   1 {wb wa VSS}
        mwd1  nmos 4    0.5 1 {VSS WATCH wa}
        mwd2  nmos 4    0.5 1 {wb winb VSS}
        mcd1  nmos 4    0.5 1 {VSS CHARGE ca}
        mcd2  nmos 4    0.5 1 {cb cinb VSS}
        mck1  nmos 0.42 4   1 {VSS ca cb}
    }
    control_n VSS {
        mw3n  nmos 1.5  0.5 1 {SEL wa VSS}
        mc3n  nmos 0.5  0.5 1 {VSS ca charge_hv}
        mri2  nmos 0.42 4   1 {rinb RST_N rmid}
        mri3  nmos 0.42 4   1 {rmid VDDL VSS}
        mr3n  nmos 0.5  0.5 1 {reset_hv rinb VSS}
        me1n1 nmos 1    0.5 1 {enb SEL me1_1}
        me1n2 nmos 1    0.5 1 {me1_1 charge_hv me1_2}
        me1n3 nmos 1    0.5 1 {me1_2 reset_hv VSS}
        me2n  nmos 0.5  0.5 1 {VSS enb en}
    }
    arm_n VSS {
        ma1n1 nmos 0.5  0.5 1 {arm FIRE VSS}
        ma1n2 nmos 0.5  0.5 1 {VSS enb arm}
        ma1n3 nmos 0.5  0.5 1 {arm STOP VSS}
        ma2n1 nmos 0.5  0.5 1 {VSS arm armedb}
        ma2n2 nmos 0.5  0.5 1 {armedb armed VSS}
        ma3n1 nmos 0.5  0.5 1 {VSS STOP armed}
        ma3n2 nmos 0.5  0.5 1 {armed enb VSS}
        ma3n3 nmos 0.5  0.5 1 {VSS armedb armed}
    }
    gate_n VSS {
        mg1n1 nmos 3    0.5 1 {closeb FIRE mg1_1}
        mg1n2 nmos 3    0.5 1 {mg1_1 armed mg1_2}
        mg1n3 nmos 3    0.5 1 {mg1_2 en VSS}
        mg4n  nmos 1    0.5 1 {VSS closeb close}
    }
    output_n VSS {
        mg5n  nmos 4    0.5 1 {npre close VSS}
        mg6n  nmos 4    0.5 4 {VSS npre GN}
    }
}
set rows(p) {
    inputs_p VDDL {
        mwi1  pmos 2    0.5 1 {VDDL WATCH winb}
        mci1  pmos 2    0.5 1 {VDDL CHARGE cinb}
    }
    shifters_p VDDA {
        mwl1  pmos 0.5  1   1 {VDDA wb wa}
        mwl2  pmos 0.5  1   1 {wb wa VDDA}
        mcl1  pmos 0.5  1   1 {VDDA cb ca}
        mcl2  pmos 0.5  1   1 {cb ca VDDA}
    }
    control_p VDDA {
        mw3p  pmos 0.42 8   1 {VDDA wa SEL}
        mc3p  pmos 1    0.5 1 {VDDA ca charge_hv}
        mri1  pmos 0.42 16  1 {VDDA RST_N rinb}
        mr3p  pmos 1    0.5 1 {VDDA rinb reset_hv}
        me1p1 pmos 1    0.5 1 {VDDA SEL enb}
        me1p2 pmos 1    0.5 1 {enb charge_hv VDDA}
        me1p3 pmos 1    0.5 1 {VDDA reset_hv enb}
        me2p  pmos 1    0.5 1 {en enb VDDA}
    }
    arm_p VDDA {
        ma1p1 pmos 1.5  0.5 1 {VDDA FIRE ma1_1}
        ma1p2 pmos 1.5  0.5 1 {ma1_1 enb ma1_2}
        ma1p3 pmos 1.5  0.5 1 {ma1_2 STOP arm}
        ma2p1 pmos 1    0.5 1 {VDDA arm ma2_1}
        ma2p2 pmos 1    0.5 1 {ma2_1 armed armedb}
        ma3p1 pmos 1.5  0.5 1 {VDDA STOP ma3_1}
        ma3p2 pmos 1.5  0.5 1 {ma3_1 enb ma3_2}
        ma3p3 pmos 1.5  0.5 1 {ma3_2 armedb armed}
    }
    gate_p VDDA {
        mg1p1 pmos 2    0.5 1 {VDDA FIRE closeb}
        mg1p2 pmos 2    0.5 1 {closeb armed VDDA}
        mg1p3 pmos 2    0.5 1 {VDDA en closeb}
        mg4p  pmos 2    0.5 1 {close closeb VDDA}
    }
    output_p VDDA {
        mg5p  pmos 4    0.5 2 {VDDA close npre}
        mg6p  pmos 4    0.5 8 {VDDA npre GN}
    }
}

# Channel trunks from bottom to top. The capacitor nets are spaced so that each
# MIM capacitor beside the channel meets its own trunks: wa and VDDA, ca, VSS
# and wb, cb. GN runs widest, next to the PMOS row that pulls it up.
set trunk_order {
    CHARGE cinb wa VDDA WATCH winb SEL charge_hv rinb rmid ca reset_hv enb
    me1_1 me1_2 en FIRE ma1_1 VSS wb ma1_2 arm ma2_1 armedb armed STOP ma3_1
    cb ma3_2 closeb mg1_1 mg1_2 close npre RST_N VDDL GN
}
array set trunk_width {GN 1.6}
array set hook_width {n,GN 0.5 p,GN 0.6}

proc move_center {name x y} {
    lassign [bbox_of $name] x0 y0 x1 y1
    select cell $name
    shift_selection [expr {$x - ($x0 + $x1) / 2.0}] [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
}

# Generate a unit with the kit's generator and leave it in a staging row, where
# no two copies of one device overlap
proc generate {name type w l nf} {
    global kit_name unit
    set staging [expr {1000 + 25 * [array size unit]}]
    box values 0 $staging 0 $staging
    magic::gencell sky130::$kit_name($type) $name w $w l $l nf $nf guard 0
    lassign [bbox_of $name] x0 y0 x1 y1
    dict set unit($name) size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    dict set unit($name) spec [list $type $w $l $nf]
}

proc place_center {name x y} {
    global unit
    move_center $name $x $y
    dict set unit($name) center [list [snapped $x] [snapped $y]]
}

# Find the contact points of one terminal: the diffusion strips of the left or
# right net, or the gate contact on the channel side. Fingers alternate between
# the two diffusion nets, left net first.
proc pins {name terminal direction} {
    global unit poly_contact_offset diff_contact_offset
    lassign [dict get $unit($name) spec] type w l nf
    lassign [dict get $unit($name) center] cx cy
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set first [expr {$cx - $nf * $pitch / 2.0}]
    if {$terminal eq "gate"} {
        set sign [expr {$direction eq "up" ? 1 : -1}]
        set x [expr {$nf == 1 ? $cx : $first}]
        return [list [list $x [expr {$cy + $sign * ($w / 2.0 + $poly_contact_offset($type))}]]]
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
    lassign [dict get $unit($name) spec] type w l nf
    lassign [dict get $unit($name) center] cx cy
    if {$nf == 1} {return}
    set pitch [expr {$l + 2 * $diff_contact_offset}]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set y [expr {$cy + $sign * ($w / 2.0 + $poly_contact_offset($type))}]
    set left [expr {$cx - $nf * $pitch / 2.0 - 0.13}]
    set right [expr {$cx + ($nf / 2.0 - 1) * $pitch + $l / 2.0}]
    horizontal m1 $y $left $right 0.23
}

# Tie one point to its trunk or to its ring's rail. NMOS terminals rise to the
# metal 3 trunks on metal 2 and PMOS terminals drop on metal 4, so the two never
# meet in the channel. A PMOS diffusion jogs outward on metal 2 first, to keep
# its metal 4 clear of the gate's.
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

proc wire_unit {side name nets supply} {
    global unit jog
    set nf [lindex [dict get $unit($name) spec] 3]
    set gate_direction [expr {$side eq "n" ? "up" : "down"}]
    strap_gates $name $gate_direction
    foreach terminal {first gate second} net $nets {
        if {$terminal eq "gate"} {
            set direction $gate_direction
        } elseif {$side eq "n"} {
            set direction [expr {$net eq $supply ? "down" : "up"}]
        } else {
            set direction [expr {$net eq $supply ? "up" : "down"}]
        }
        set offset 0
        if {$side eq "p" && $nf == 1 && $terminal ne "gate"} {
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

load $cell
units microns
snap internal

# Generate every unit
puts "switch_driver: generating units"
foreach side {n p} {
    set height($side) 0
    foreach {group supply units} $rows($side) {
        foreach {name type w l nf nets} $units {
            generate $name $type $w $l $nf
            set height($side) [expr {max($height($side), [lindex [dict get $unit($name) size] 1])}]
        }
    }
}

# Set the rows and the channel between them
set rail(n_outer) [snapped [expr {-$height(n) / 2.0 - $ring_margin}]]
set rail(n_inner) [snapped [expr {$height(n) / 2.0 + $ring_margin}]]
set y [expr {$rail(n_inner) + 1.2 - $trunk_space}]
set previous 0
foreach net $trunk_order {
    set width [expr {[info exists trunk_width($net)] ? $trunk_width($net) : 0.4}]
    set y [expr {$y + $previous / 2.0 + $trunk_space + $width / 2.0}]
    set trunk_y($net) [snapped $y]
    set trunk_x($net) {}
    set previous $width
}
set rail(p_inner) [snapped [expr {$y + $previous / 2.0 + 1.0}]]
set row_y(n) 0
set row_y(p) [snapped [expr {$rail(p_inner) + $ring_margin + $height(p) / 2.0}]]
set rail(p_outer) [snapped [expr {$rail(p_inner) + $height(p) + 2 * $ring_margin}]]

# Place the units in their groups and wire each terminal. A ring on another
# supply than its neighbour's stands apart by the well spacing.
puts "switch_driver: placing and wiring units"
foreach side {n p} {
    set cursor 0
    set spans($side) {}
    set last_supply ""
    foreach {group supply units} $rows($side) {
        if {$last_supply ne "" && $supply ne $last_supply} {
            set cursor [expr {$cursor + $well_gap}]
        }
        set left $cursor
        set cursor [expr {$cursor + $ring_margin - $unit_gap($side)}]
        foreach {name type w l nf nets} $units {
            set width [lindex [dict get $unit($name) size] 0]
            set cursor [expr {$cursor + $unit_gap($side)}]
            place_center $name [expr {$cursor + $width / 2.0}] $row_y($side)
            set cursor [expr {$cursor + $width}]
            wire_unit $side $name $nets $supply
        }
        set cursor [snapped [expr {$cursor + $ring_margin}]]
        lappend spans($side) [list $left $cursor $supply]
        set last_supply $supply
    }
}

# Draw a guard ring around each group. The substrate ring's diffusion is
# widened to 0.41 um first, because the kit's narrow ring gets a thick-oxide
# strip under the 0.6 um minimum width wherever no device lies close to it.
puts "switch_driver: drawing guard rings"
foreach {side procedure inner outer} [list \
        n sky130::mvsubconn_guard_draw $rail(n_inner) $rail(n_outer) \
        p sky130::mvnwell_draw $rail(p_inner) $rail(p_outer)] {
    foreach span $spans($side) {
        lassign $span left right supply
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
}

# Merge abutting rings on one supply, and run metal 1 along both long sides
set rails {}
foreach side {n p} {
    set runs {}
    foreach span $spans($side) {
        lassign $span left right supply
        lassign [lindex $runs end] run_left run_right run_supply
        if {[llength $runs] > 0 && $run_supply eq $supply && $run_right == $left} {
            lset runs end 1 $right
        } else {
            lappend runs $span
        }
    }
    foreach run $runs {
        lassign $run left right supply
        foreach y [list $rail(${side}_inner) $rail(${side}_outer)] {
            set_box [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
            kit_draw sky130::mcon_draw
            horizontal m1 $y $left $right 0.4
        }
        lappend rails [list $side $left $right $supply]
    }
}

# Tie the supply trunks to the rings' inner sides
foreach entry $rails {
    lassign $entry side left right supply
    riser $side [expr {$left + 0.4}] $supply
}

# Place the MIM capacitors in a column beside the channel, each level with its
# own trunks. A bottom plate takes its trunk on metal 3 and a top plate its
# trunk on metal 4 through a via 2.2 um from the plate. The two top plates on
# VDDA share one via, and the two bottom plates on VSS share one trunk.
puts "switch_driver: placing the MIM capacitors"
set row_right 0
foreach side {n p} {
    set row_right [expr {max($row_right, [lindex [lindex $spans($side) end] 1])}]
}
set column_left [snapped [expr {$row_right + 3.0}]]
set capacitor_gap 1.5
set previous_top {}
foreach {name top bottom level_nets} {
    cw1 VDDA wa  {wa VDDA}
    cc1 VDDA ca  {ca}
    cw2 wb   VSS {VSS wb}
    cc2 cb   VSS {cb}
} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4 l 4
    lassign [bbox_of $name] x0 y0 x1 y1
    set size [expr {$y1 - $y0}]
    set levels {}
    foreach net $level_nets {lappend levels $trunk_y($net)}
    set cy [snapped [expr {([tcl::mathfunc::min {*}$levels] + [tcl::mathfunc::max {*}$levels]) / 2.0}]]
    set cx [snapped [expr {$column_left + ($x1 - $x0) / 2.0}]]
    if {$previous_top ne "" && $cy - $size / 2.0 < $previous_top + $capacitor_gap} {
        error "capacitor $name overlaps the one below it"
    }
    move_center $name $cx $cy

    # Join the plates that meet their own trunks
    set capacitor_left [expr {$cx - ($x1 - $x0) / 2.0}]
    if {$bottom in $level_nets} {
        lappend trunk_x($bottom) [expr {$capacitor_left + 0.5}]
    }
    if {$top in $level_nets} {
        set top_via [expr {$capacitor_left - 2.2}]
        via via3 $top_via $trunk_y($top)
        horizontal m4 $trunk_y($top) [expr {$top_via - 0.2}] [expr {$capacitor_left + 1.2}] 0.4
        lappend trunk_x($top) $top_via
    }
    set capacitor($name) [list $cx $cy]
    set previous_top [expr {$cy + $size / 2.0}]
}

# Join the shared plates across the gaps
lassign $capacitor(cw1) cx low
lassign $capacitor(cc1) cx high
vertical m4 [expr {$cx - 1.5}] $low $high 1.0
lassign $capacitor(cw2) cx low
lassign $capacitor(cc2) cx high
vertical m3 [expr {$column_left + 0.7}] $low $high 1.0

# Draw the trunks
puts "switch_driver: drawing trunks"
foreach net $trunk_order {
    if {[llength $trunk_x($net)] < 2} {
        error "net $net has [llength $trunk_x($net)] connection"
    }
    set width [expr {[info exists trunk_width($net)] ? $trunk_width($net) : 0.4}]
    set xs [lsort -real $trunk_x($net)]
    horizontal m3 $trunk_y($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $width
}

# Label the ports, the supplies on their rings' outer rails
proc port_label {name layer x0 y0 x1 y1 index} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
foreach entry [lreverse $rails] {
    lassign $entry side left right supply
    set y $rail(${side}_outer)
    set place($supply) [list [expr {$left + 0.3}] [expr {$y - 0.2}] [expr {$left + 1.3}] [expr {$y + 0.2}]]
}
set index 1
foreach net {VDDA VDDL VSS} {
    port_label $net metal1 {*}$place($net) $index
    incr index
}
foreach net {WATCH CHARGE RST_N FIRE STOP GN SEL} {
    set x [lindex [lsort -real $trunk_x($net)] 0]
    set half [expr {([info exists trunk_width($net)] ? $trunk_width($net) : 0.4) / 2.0}]
    port_label $net metal3 [expr {$x - 0.25}] [expr {$trunk_y($net) - $half}] \
        [expr {$x + 0.25}] [expr {$trunk_y($net) + $half}] $index
    incr index
}

# Save the cells and write the GDS
puts "switch_driver: writing build/layout/$cell.gds"
select top cell
cellname delete (UNNAMED)
writeall force
gds write ../$cell.gds
quit -noprompt
