# Switch driver layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

array set unit_gap {n 0.6 p 1.2}
set jog 0.55
set pitch 96.0
set row_start 0.8
set band_gap 2.0
set track_width 0.34
set track_pitch 0.64

# Each group: name, supply of its ring, and its units. Each unit: name, device,
# W a finger, L, fingers, orientation, and its nets from left to right (a
# stack of orientation s lists every strip and gate).
set rows(n) {
    inputs_n VSS {
        mwi2  nmos 1    0.5 1 n {winb WATCH VSS}
        mci2  nmos 1    0.5 1 n {VSS CHARGE cinb}
    }
    watch_n VSS {
        mwd1  nmos 2    0.5 2 n {VSS WATCH wa}
        mwd2  nmos 2    0.5 2 n {VSS winb wb}
        mwk1  nmos 0.42 4   1 n {wb wa VSS}
    }
    charge_n VSS {
        mcd1  nmos 2    0.5 2 n {VSS CHARGE ca}
        mcd2  nmos 2    0.5 2 n {VSS cinb cb}
        mck1  nmos 0.42 4   1 n {VSS ca cb}
    }
    control_n VSS {
        mw3n  nmos 1.5  0.5 1 n {SEL wa VSS}
        mc3n  nmos 0.5  0.5 1 n {VSS ca charge_hv}
        mri   nmos 0.42 4   2 s {rinb RST_N rmid VDDL VSS}
        mr3n  nmos 0.5  0.5 1 n {reset_hv rinb VSS}
        me1n  nmos 1    0.5 3 s {enb SEL me1_1 charge_hv me1_2 reset_hv VSS}
        me2n  nmos 0.5  0.5 1 n {VSS enb en}
    }
    arm_n VSS {
        ma1n  nmos 0.5  0.5 3 s {arm FIRE VSS enb arm STOP VSS}
        ma2n  nmos 0.5  0.5 2 s {VSS arm armedb armed VSS}
        ma3n  nmos 0.5  0.5 3 s {VSS STOP armed enb VSS armedb armed}
    }
    gate_n VSS {
        mg1n  nmos 3    0.5 3 s {closeb FIRE mg1_1 armed mg1_2 en VSS}
        mg4n  nmos 1    0.5 1 n {VSS closeb close}
    }
}
set rows(p) {
    inputs_p VDDL {
        mwi1  pmos 2    0.5 1 n {VDDL WATCH winb}
        mci1  pmos 2    0.5 1 n {VDDL CHARGE cinb}
    }
    control_p VDDA {
        mri1  pmos 0.42 16  1 n {VDDA RST_N rinb}
        mw3p  pmos 0.42 8   1 n {VDDA wa SEL}
        mc3p  pmos 1    0.5 1 n {VDDA ca charge_hv}
        mr3p  pmos 1    0.5 1 n {VDDA rinb reset_hv}
        me1p1 pmos 1    0.5 1 n {VDDA SEL enb}
        me1p2 pmos 1    0.5 1 n {enb charge_hv VDDA}
        me1p3 pmos 1    0.5 1 n {VDDA reset_hv enb}
        me2p  pmos 1    0.5 1 n {en enb VDDA}
    }
    shifters_p VDDA {
        mwl1  pmos 0.5  1   1 n {VDDA wb wa}
        mwl2  pmos 0.5  1   1 n {wb wa VDDA}
        mcl1  pmos 0.5  1   1 n {VDDA cb ca}
        mcl2  pmos 0.5  1   1 n {cb ca VDDA}
    }
    arm_p VDDA {
        ma1p  pmos 1.5  0.5 3 s {VDDA FIRE ma1_1 enb ma1_2 STOP arm}
        ma2p  pmos 1    0.5 2 s {VDDA arm ma2_1 armed armedb}
        ma3p  pmos 1.5  0.5 3 s {VDDA STOP ma3_1 enb ma3_2 armedb armed}
    }
    gate_p VDDA {
        mg1p1 pmos 2    0.5 1 n {VDDA FIRE closeb}
        mg1p2 pmos 2    0.5 1 n {closeb armed VDDA}
        mg1p3 pmos 2    0.5 1 n {VDDA en closeb}
        mg4p  pmos 2    0.5 1 n {close closeb VDDA}
    }
}
set inner_nets {rmid me1_1 me1_2 ma1_1 ma1_2 ma2_1 ma3_1 ma3_2 mg1_1 mg1_2}

# Nets that all five drivers share run from edge to edge, in this order from
# the bottom. VDDL sits between FIRE and STOP to keep the comparator outputs
# apart.
set shared_nets {CHARGE FIRE VDDL STOP RST_N}

# MIM capacitors over the NMOS shifters: name, top plate, bottom plate, and
# the unit it stands over
set capacitors {
    cw1 VDDA wa  mwd1
    cw2 wb   VSS mwk1
    cc1 VDDA ca  mcd1
    cc2 cb   VSS mck1
}

# Step a unit's centre along its row
proc plan_row {side origin} {
    global rows unit_gap well_gap ring_margin center_x
    set spans {}
    set cursor $origin
    set last_supply ""
    foreach {group supply units} $rows($side) {
        if {$last_supply ne "" && $supply ne $last_supply} {
            set cursor [expr {$cursor + $well_gap}]
        }
        set left $cursor
        set cursor [expr {$cursor + $ring_margin - $unit_gap($side)}]
        foreach {name type w l nf orient nets} $units {
            set width [lindex [unit_size $name] 0]
            set cursor [expr {$cursor + $unit_gap($side)}]
            set center_x($name) [snapped [expr {$cursor + $width / 2.0}]]
            set cursor [expr {$cursor + $width}]
        }
        set cursor [snapped [expr {$cursor + $ring_margin}]]
        lappend spans [list $side $left $cursor $supply]
        set last_supply $supply
    }
    return $spans
}

# Find an x near a wanted one, inside a window, clear of every PMOS channel point
proc clear_x {wanted low high} {
    global p_points
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set x [snapped [expr {$wanted + $sign * $step * 0.05}]]
            if {$x < $low || $x > $high} {continue}
            set clear 1
            foreach point $p_points {
                if {abs($x - $point) < 0.7} {set clear 0; break}
            }
            if {$clear} {return $x}
        }
    }
    return ""
}

start_cell switch_driver

puts "switch_driver: generating units"
foreach side {n p} {
    foreach {group supply units} $rows($side) {
        foreach {name type w l nf orient nets} $units {
            generate $name $type $w $l $nf $orient
        }
    }
}
foreach {name type w l nf} {
    mg6p pmos 2 0.5 16
    mg5p pmos 2 0.5 4
    mg6n nmos 1 0.5 16
    mg5n nmos 1 0.5 4
} {
    generate $name $type $w $l $nf n
}

# Plan both rows and collect the channel points of every net
puts "switch_driver: planning the channel"
set spans [concat [plan_row n $row_start] [plan_row p $row_start]]
set p_points {}
foreach side {n p} {
    foreach {group supply units} $rows($side) {
        foreach {name type w l nf orient nets} $units {
            foreach {net x} [channel_points $side $name $nets $supply $center_x($name)] {
                lappend points($net) $x
                if {$side eq "p"} {lappend p_points $x}
            }
        }
    }
}
foreach span $spans {
    lassign $span side left right supply
    set row_end($side) $right
}

# Plan a riser at the left end of each ring run. The VSS rings need none,
# because their outer rail is the bottom strap.
set risers {}
foreach span $spans {
    lassign $span side left right supply
    lassign [lindex $risers end] last_side last_left last_right last_supply
    if {[llength $risers] > 0 && $last_side eq $side && $last_supply eq $supply && $last_right == $left} {
        lset risers end 2 $right
    } else {
        lappend risers $span
    }
}
foreach run $risers {
    lassign $run side left right supply
    if {$supply ne "VSS"} {lappend points($supply) [expr {$left + 0.4}]}
}

# Place the capacitors over their units, each clear of the PMOS points above
set cap_half 2.93
set previous_right -100
foreach {name top_net bottom_net anchor} $capacitors {
    set wanted [expr {max($center_x($anchor), $previous_right + 1.4 + $cap_half)}]
    for {set step 0} {$step < 200} {incr step} {
        set cx [snapped [expr {$wanted + $step * 0.1}]]
        set bottom_x [expr {$cx + 2.67}]
        if {[clear_x $bottom_x $bottom_x $bottom_x] eq "" && $bottom_net ne "VSS"} {continue}
        set top_x [clear_x [expr {$cx - 0.7}] [expr {$cx - 2.3}] [expr {$cx + 0.85}]]
        if {$top_x eq ""} {continue}
        break
    }
    set cap_x($name) $cx
    set cap_top_x($name) $top_x
    lappend points($top_net) $top_x
    if {$bottom_net ne "VSS"} {lappend points($bottom_net) $bottom_x}
    set previous_right [expr {$cx + $cap_half}]
}

# Feed WATCH and SEL down to the bottom edge, clear of the capacitors
set pin_x(WATCH) [clear_x [expr {[tcl::mathfunc::min {*}$points(WATCH)] + 0.2}] 0.5 [expr {$cap_x(cw1) - $cap_half - 0.6}]]
set sel_low [expr {$cap_x(cc2) + $cap_half + 0.6}]
set pin_x(SEL) [clear_x [expr {max([tcl::mathfunc::min {*}$points(SEL)], $sel_low)}] $sel_low 60]
foreach net {WATCH SEL} {
    if {$pin_x($net) eq ""} {error "no clear column for $net"}
    lappend points($net) $pin_x($net)
}

# Take close up to the output stage at the last group boundary of the PMOS
# row that leaves room for the output NMOS, and join the output stage's VSS
# past the end of the PMOS row
foreach span $spans {
    lassign $span side left right supply
    if {$side eq "p"} {set group_left($left) 1}
}
set n_width [expr {[lindex [unit_size mg6n] 0] + [lindex [unit_size mg5n] 0] + 2 * $ring_margin + $unit_gap(n)}]
set close_x ""
foreach left [lsort -real -decreasing [array names group_left]] {
    if {$left + $well_gap / 2.0 + $n_width + 1.2 <= $pitch - 0.5} {
        set close_x [snapped $left]
        break
    }
}
lappend points(close) $close_x
set vss_x [snapped [expr {$row_end(p) + 0.8}]]

# Share the channel tracks, the edge-to-edge nets on top
set track_spans {}
foreach net [array names points] {
    if {$net in $shared_nets} {continue}
    set xs [lsort -real $points($net)]
    lappend track_spans [list $net [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}]]
}
set tracks [pack_tracks $track_spans]
foreach net $shared_nets {lappend tracks [list $net]}
puts "switch_driver: [llength $tracks] channel tracks for [llength [array names points]] nets"

# Set the rails and the tracks from the bottom up
set height(n) 0
set height(p) 0
foreach side {n p} {
    foreach {group supply units} $rows($side) {
        foreach {name type w l nf orient nets} $units {
            set height($side) [expr {max($height($side), [lindex [unit_size $name] 1])}]
        }
    }
}
set row_y(n) [snapped [expr {$height(n) / 2.0 + $ring_margin + 0.6}]]
set rail(n_outer) [snapped [expr {$row_y(n) - $height(n) / 2.0 - $ring_margin}]]
set rail(n_inner) [snapped [expr {$row_y(n) + $height(n) / 2.0 + $ring_margin}]]
set y [expr {$rail(n_inner) + 0.8 + $track_width / 2.0}]
foreach track $tracks {
    foreach net $track {
        set trunk_y($net) [snapped $y]
        set trunk_x($net) {}
    }
    set y [expr {$y + $track_pitch}]
}
set rail(p_inner) [snapped [expr {$y - $track_pitch + $track_width / 2.0 + 0.7}]]
set row_y(p) [snapped [expr {$rail(p_inner) + $ring_margin + $height(p) / 2.0}]]
set rail(p_outer) [snapped [expr {$rail(p_inner) + $height(p) + 2 * $ring_margin}]]
set edge_bottom [snapped [expr {$rail(n_outer) - 0.6}]]

# Place and wire the rows
puts "switch_driver: placing and wiring the rows"
foreach side {n p} {
    foreach {group supply units} $rows($side) {
        foreach {name type w l nf orient nets} $units {
            place_center $name $center_x($name) $row_y($side)
            if {$orient eq "s"} {
                wire_stack $side $name $nets $supply
            } else {
                wire_unit $side $name $nets $supply
            }
        }
    }
}

# Draw the rings and their risers
puts "switch_driver: drawing the rings"
foreach span $spans {
    lassign $span side left right supply
    ring_box $side $left $rail(${side}_outer) $right $rail(${side}_inner)
}
foreach run $risers {
    lassign $run side left right supply
    if {$supply ne "VSS"} {riser $side [expr {$left + 0.4}] $supply}
}

# Widen the NMOS row's outer rail into the VSS strap along the bottom edge
rect m1 0 $edge_bottom $pitch [expr {$rail(n_outer) + 0.2}]

# Place each capacitor over its unit. A VSS bottom plate drops to the outer
# rail through a tab below the plate, and every other plate rises on metal 4
# to its trunk. The trunk vias stand well clear of the plates.
puts "switch_driver: placing the MIM capacitors"
foreach {name top_net bottom_net anchor} $capacitors {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 4 l 4
    set cx $cap_x($name)
    move_center $name $cx $row_y(n)
    set x $cap_top_x($name)
    vertical m4 $x [expr {$row_y(n) + 1.0}] $trunk_y($top_net) 0.3
    via via3 $x $trunk_y($top_net)
    lappend trunk_x($top_net) $x
    if {$bottom_net eq "VSS"} {
        set tab_x [expr {$cx - 1.5}]
        rect m3 [expr {$tab_x - 0.25}] [expr {$rail(n_outer) + 0.35}] [expr {$tab_x + 0.25}] [expr {$row_y(n) - 2.0}]
        via via2 $tab_x [expr {$rail(n_outer) + 0.55}]
        vertical m2 $tab_x $rail(n_outer) [expr {$rail(n_outer) + 0.7}] 0.3
        via via1 $tab_x $rail(n_outer)
    } else {
        set x [expr {$cx + 2.67}]
        vertical m4 $x [expr {$row_y(n) + 1.5}] $trunk_y($bottom_net) 0.3
        via via3 $x $trunk_y($bottom_net)
        lappend trunk_x($bottom_net) $x
    }
}

# Feed WATCH and SEL down to the bottom edge on metal 4
foreach net {WATCH SEL} {
    set x $pin_x($net)
    vertical m4 $x $edge_bottom $trunk_y($net) 0.4
    via via3 $x $trunk_y($net)
    lappend trunk_x($net) $x
}

# Output stage
#
# MG5 and MG6 stand in one band along the top edge, PMOS and NMOS either side
# of the gap where close rises from the channel. GN leaves upward on metal 2
# into its strap, and each source drops to its ring's lower rail.
puts "switch_driver: drawing the output stage"
set band_bottom(n) [snapped [expr {$rail(p_outer) + $band_gap}]]
set band_top [snapped [expr {$band_bottom(n) + [lindex [unit_size mg6n] 1] + 2 * $ring_margin}]]
set band_bottom(p) [snapped [expr {$band_top - [lindex [unit_size mg6p] 1] - 2 * $ring_margin}]]
set strap_y(VDDA) $band_bottom(p)
if {$strap_y(VDDA) < $rail(p_outer) + 0.88} {error "VDDA strap too close to the PMOS row"}
set top [snapped [expr {$band_top + 1.55}]]

set p_width [expr {[lindex [unit_size mg6p] 0] + [lindex [unit_size mg5p] 0] + 2 * $ring_margin + $unit_gap(p)}]
set band_p_right [snapped [expr {$close_x - $well_gap / 2.0}]]
set band_p_left [snapped [expr {$band_p_right - $p_width}]]
set band_n_left [snapped [expr {$close_x + $well_gap / 2.0}]]
set band_n_right [snapped [expr {$band_n_left + $n_width}]]
if {$band_n_right > $vss_x - 0.8} {
    set vss_x [snapped [expr {$band_n_right + 0.8}]]
}
if {$vss_x > $pitch - 0.5} {error "output stage runs past the cell edge"}

set unit_y(p) [expr {($band_bottom(p) + $band_top) / 2.0}]
set unit_y(n) [expr {($band_bottom(n) + $band_top) / 2.0}]
set cursor [expr {$band_p_left + $ring_margin}]
place_center mg6p [expr {$cursor + [lindex [unit_size mg6p] 0] / 2.0}] $unit_y(p)
set cursor [expr {$cursor + [lindex [unit_size mg6p] 0] + $unit_gap(p)}]
place_center mg5p [expr {$cursor + [lindex [unit_size mg5p] 0] / 2.0}] $unit_y(p)
set cursor [expr {$band_n_left + $ring_margin}]
place_center mg5n [expr {$cursor + [lindex [unit_size mg5n] 0] / 2.0}] $unit_y(n)
set cursor [expr {$cursor + [lindex [unit_size mg5n] 0] + $unit_gap(n)}]
place_center mg6n [expr {$cursor + [lindex [unit_size mg6n] 0] / 2.0}] $unit_y(n)

ring_box p $band_p_left $band_bottom(p) $band_p_right $band_top
ring_box n $band_n_left $band_bottom(n) $band_n_right $band_top

# Run metal 1 up both sides of the NMOS ring, so that MG6N's sources reach
# the VSS strap on the top edge without passing through the ring's li
foreach x [list $band_n_left $band_n_right] {
    set_box [expr {$x - 0.085}] [expr {$band_bottom(n) + 0.3}] [expr {$x + 0.085}] [expr {$band_top - 0.3}]
    kit_draw sky130::mcon_draw
    vertical m1 $x $band_bottom(n) $band_top 0.4
}

# Join the band's well to the row's well below it
rect nwell [expr {$band_p_left - 0.415}] $rail(p_outer) [expr {$band_p_right + 0.415}] $band_bottom(p)

# Draw the VDDA strap from edge to edge on metal 1 to 3, because the five
# drivers' GN edges are fed along it from the ends of the stage, and tie it
# to the rails beside it
foreach layer {m1 m2 m3} {
    horizontal $layer $strap_y(VDDA) 0 $pitch 0.8
}
via_array via1 0.3 [expr {$strap_y(VDDA) - 0.25}] [expr {$pitch - 0.3}] [expr {$strap_y(VDDA) + 0.25}]
via_array via2 0.3 [expr {$strap_y(VDDA) - 0.25}] [expr {$pitch - 0.3}] [expr {$strap_y(VDDA) + 0.25}]
foreach span $spans {
    lassign $span side left right supply
    if {$side eq "p" && $supply eq "VDDA"} {
        rect m1 $left $rail(p_outer) $right $strap_y(VDDA)
    }
}

# Draw the GN strap over the band and the VSS strap along the top edge
set gn_left [expr {$band_p_left + 0.5}]
set gn_right [expr {$band_n_right - 0.5}]
set gn_bottom [expr {$band_top - 0.45}]
rect m2 $gn_left $gn_bottom $gn_right $top
rect m3 $gn_left $gn_bottom $gn_right $top
via_array via2 [expr {$gn_left + 0.2}] [expr {$gn_bottom + 0.2}] [expr {$gn_right - 0.2}] [expr {$top - 0.2}]
rect m1 0 [expr {$band_top + 0.4}] $pitch $top
rect m1 $band_n_left $band_top $band_n_right [expr {$band_top + 0.4}]

# Wire each output unit: sources down, drains up, gates strapped
foreach {name side nets gate_side} {
    mg6p p {VDDA npre GN}   up
    mg5p p {VDDA close npre} down
    mg5n n {VSS close npre}  down
    mg6n n {VSS npre GN}    up
} {
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign [dict get $unit($name) center] cx cy
    lassign $nets supply gate_net drain_net
    strap_gates $name $gate_side
    set strip_pitch [expr {$l + 2 * $diff_contact_offset}]
    set first [expr {$cx - $nf * $strip_pitch / 2.0}]
    set lower $band_bottom($side)
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$first + $strip * $strip_pitch}]
        via via1 $x $cy
        if {$strip % 2 == 0} {
            vertical m2 $x $lower $cy 0.2
            via via1 $x $lower
        } elseif {$drain_net eq "GN"} {
            vertical m2 $x $cy $top 0.2
        }
    }
    set gate_x($name) [expr {$first + 0.5 * $strip_pitch}]
    set sign [expr {$gate_side eq "up" ? 1 : -1}]
    set gate_y($name) [expr {$cy + $sign * ($w / 2.0 + $poly_contact_offset($type))}]
}

# Join npre on metal 3 at the level of the MG6 gate straps
set npre_y [expr {max($gate_y(mg6p), $gate_y(mg6n))}]
horizontal m3 $npre_y [expr {$gate_x(mg6p) - 0.25}] [expr {$gate_x(mg6n) + 0.25}] 0.4
foreach name {mg6p mg6n} {
    set x $gate_x($name)
    via via1 $x $gate_y($name)
    vertical m2 $x $gate_y($name) $npre_y 0.2
    via via2 $x $npre_y
}
foreach name {mg5p mg5n} {
    lassign [dict get $unit($name) spec] type w l nf orient
    lassign [dict get $unit($name) center] cx cy
    set strip_pitch [expr {$l + 2 * $diff_contact_offset}]
    set first [expr {$cx - $nf * $strip_pitch / 2.0}]
    for {set strip 1} {$strip <= $nf} {incr strip 2} {
        set x [expr {$first + $strip * $strip_pitch}]
        vertical m2 $x $cy $npre_y 0.2
        via via2 $x $npre_y
    }
}

# Join close on metal 4 below the band and take it down to its trunk
set close_y [expr {min($gate_y(mg5p), $gate_y(mg5n))}]
foreach name {mg5p mg5n} {
    set x $gate_x($name)
    via via1 $x $gate_y($name)
    via via2 $x $gate_y($name)
    via via3 $x $gate_y($name)
    rect m3 [expr {$x - 0.21}] [expr {$gate_y($name) - 0.3}] [expr {$x + 0.21}] [expr {$gate_y($name) + 0.3}]
    vertical m4 $x $close_y $gate_y($name) 0.3
}
horizontal m4 $close_y [expr {$gate_x(mg5p) - 0.15}] [expr {$gate_x(mg5n) + 0.15}] 0.3
vertical m4 $close_x $trunk_y(close) $close_y 0.3
via via3 $close_x $trunk_y(close)
lappend trunk_x(close) $close_x

# Tie the band's VSS to the bottom strap past the ends of both rows
rect m1 $band_n_right [expr {$band_bottom(n) - 0.2}] [expr {$vss_x + 0.3}] [expr {$band_bottom(n) + 0.2}]
foreach y [list $band_bottom(n) [expr {($edge_bottom + $rail(n_outer) + 0.2) / 2.0}]] {
    via via1 $vss_x $y
    via via2 $vss_x $y
    via via3 $vss_x $y
    rect m3 [expr {$vss_x - 0.21}] [expr {$y - 0.3}] [expr {$vss_x + 0.21}] [expr {$y + 0.3}]
}
vertical m4 $vss_x $edge_bottom $band_bottom(n) 0.4

# Draw the trunks, the shared ones from edge to edge
puts "switch_driver: drawing trunks"
foreach track $tracks {
    foreach net $track {
        if {$net in $shared_nets} {
            horizontal m3 $trunk_y($net) 0 $pitch $track_width
        } elseif {[llength $trunk_x($net)] > 0} {
            set xs [lsort -real $trunk_x($net)]
            horizontal m3 $trunk_y($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $track_width
        }
    }
}

# Label the ports on the cell edges
puts "switch_driver: labelling ports, cell $pitch x [expr {$top - $edge_bottom}] um"
port_label VDDA metal1 0 [expr {$strap_y(VDDA) - 0.4}] 1.0 [expr {$strap_y(VDDA) + 0.4}] 1
port_label VDDL metal3 0 [expr {$trunk_y(VDDL) - 0.17}] 1.0 [expr {$trunk_y(VDDL) + 0.17}] 2
port_label VSS metal1 0 $edge_bottom 1.0 [expr {$rail(n_outer) + 0.2}] 3
port_label WATCH metal4 [expr {$pin_x(WATCH) - 0.2}] $edge_bottom [expr {$pin_x(WATCH) + 0.2}] [expr {$edge_bottom + 0.6}] 4
set index 5
foreach net {CHARGE RST_N FIRE STOP} {
    port_label $net metal3 0 [expr {$trunk_y($net) - 0.17}] 1.0 [expr {$trunk_y($net) + 0.17}] $index
    incr index
}
set middle [expr {($gn_left + $gn_right) / 2.0}]
port_label GN metal3 [expr {$middle - 2}] [expr {$top - 1.0}] [expr {$middle + 2}] $top 9
port_label SEL metal4 [expr {$pin_x(SEL) - 0.2}] $edge_bottom [expr {$pin_x(SEL) + 0.2}] [expr {$edge_bottom + 0.6}] 10

finish_cell
