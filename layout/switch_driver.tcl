# Switch driver layout

source [file join [file dirname [file normalize [info script]]] drawing.tcl]

array set unit_gap {n 0.6 p 1.2}
set jog 0.55

# Each group: name, supply of its ring, and its units. Each unit: name, device,
# W a finger, L, fingers, orientation, and the nets of the left diffusions, the
# gate and the right diffusions.
set rows(n) {
    inputs_n VSS {
        mwi2  nmos 1    0.5 1 n {winb WATCH VSS}
        mci2  nmos 1    0.5 1 n {VSS CHARGE cinb}
    }
    shifters_n VSS {
        mwk1  nmos 0.42 4   1 n {wb wa VSS}
        mwd1  nmos 4    0.5 1 n {VSS WATCH wa}
        mwd2  nmos 4    0.5 1 n {wb winb VSS}
        mcd1  nmos 4    0.5 1 n {VSS CHARGE ca}
        mcd2  nmos 4    0.5 1 n {cb cinb VSS}
        mck1  nmos 0.42 4   1 n {VSS ca cb}
    }
    control_n VSS {
        mw3n  nmos 1.5  0.5 1 n {SEL wa VSS}
        mc3n  nmos 0.5  0.5 1 n {VSS ca charge_hv}
        mri2  nmos 0.42 4   1 n {rinb RST_N rmid}
        mri3  nmos 0.42 4   1 n {rmid VDDL VSS}
        mr3n  nmos 0.5  0.5 1 n {reset_hv rinb VSS}
        me1n1 nmos 1    0.5 1 n {enb SEL me1_1}
        me1n2 nmos 1    0.5 1 n {me1_1 charge_hv me1_2}
        me1n3 nmos 1    0.5 1 n {me1_2 reset_hv VSS}
        me2n  nmos 0.5  0.5 1 n {VSS enb en}
    }
    arm_n VSS {
        ma1n1 nmos 0.5  0.5 1 n {arm FIRE VSS}
        ma1n2 nmos 0.5  0.5 1 n {VSS enb arm}
        ma1n3 nmos 0.5  0.5 1 n {arm STOP VSS}
        ma2n1 nmos 0.5  0.5 1 n {VSS arm armedb}
        ma2n2 nmos 0.5  0.5 1 n {armedb armed VSS}
        ma3n1 nmos 0.5  0.5 1 n {VSS STOP armed}
        ma3n2 nmos 0.5  0.5 1 n {armed enb VSS}
        ma3n3 nmos 0.5  0.5 1 n {VSS armedb armed}
    }
    gate_n VSS {
        mg1n1 nmos 3    0.5 1 n {closeb FIRE mg1_1}
        mg1n2 nmos 3    0.5 1 n {mg1_1 armed mg1_2}
        mg1n3 nmos 3    0.5 1 n {mg1_2 en VSS}
        mg4n  nmos 1    0.5 1 n {VSS closeb close}
    }
    output_n VSS {
        mg5n  nmos 4    0.5 1 n {npre close VSS}
        mg6n  nmos 4    0.5 4 n {VSS npre GN}
    }
}
set rows(p) {
    inputs_p VDDL {
        mwi1  pmos 2    0.5 1 n {VDDL WATCH winb}
        mci1  pmos 2    0.5 1 n {VDDL CHARGE cinb}
    }
    shifters_p VDDA {
        mwl1  pmos 0.5  1   1 n {VDDA wb wa}
        mwl2  pmos 0.5  1   1 n {wb wa VDDA}
        mcl1  pmos 0.5  1   1 n {VDDA cb ca}
        mcl2  pmos 0.5  1   1 n {cb ca VDDA}
    }
    control_p VDDA {
        mw3p  pmos 0.42 8   1 n {VDDA wa SEL}
        mc3p  pmos 1    0.5 1 n {VDDA ca charge_hv}
        mri1  pmos 0.42 16  1 n {VDDA RST_N rinb}
        mr3p  pmos 1    0.5 1 n {VDDA rinb reset_hv}
        me1p1 pmos 1    0.5 1 n {VDDA SEL enb}
        me1p2 pmos 1    0.5 1 n {enb charge_hv VDDA}
        me1p3 pmos 1    0.5 1 n {VDDA reset_hv enb}
        me2p  pmos 1    0.5 1 n {en enb VDDA}
    }
    arm_p VDDA {
        ma1p1 pmos 1.5  0.5 1 n {VDDA FIRE ma1_1}
        ma1p2 pmos 1.5  0.5 1 n {ma1_1 enb ma1_2}
        ma1p3 pmos 1.5  0.5 1 n {ma1_2 STOP arm}
        ma2p1 pmos 1    0.5 1 n {VDDA arm ma2_1}
        ma2p2 pmos 1    0.5 1 n {ma2_1 armed armedb}
        ma3p1 pmos 1.5  0.5 1 n {VDDA STOP ma3_1}
        ma3p2 pmos 1.5  0.5 1 n {ma3_1 enb ma3_2}
        ma3p3 pmos 1.5  0.5 1 n {ma3_2 armedb armed}
    }
    gate_p VDDA {
        mg1p1 pmos 2    0.5 1 n {VDDA FIRE closeb}
        mg1p2 pmos 2    0.5 1 n {closeb armed VDDA}
        mg1p3 pmos 2    0.5 1 n {VDDA en closeb}
        mg4p  pmos 2    0.5 1 n {close closeb VDDA}
    }
    output_p VDDA {
        mg5p  pmos 4    0.5 2 n {VDDA close npre}
        mg6p  pmos 4    0.5 8 n {VDDA npre GN}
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

start_cell switch_driver

puts "switch_driver: generating units"
lay_rows $trunk_order

puts "switch_driver: placing and wiring units"
set spans [place_rows]

puts "switch_driver: drawing guard rings"
set rails [draw_rings $spans]

# Place the MIM capacitors in a column beside the channel, each level with its
# own trunks. A bottom plate takes its trunk on metal 3 and a top plate its
# trunk on metal 4 through a via 2.2 um from the plate. The two top plates on
# VDDA share one via, and the two bottom plates on VSS share one trunk.
puts "switch_driver: placing the MIM capacitors"
set row_right 0
foreach span $spans {
    set row_right [expr {max($row_right, [lindex $span 2])}]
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

puts "switch_driver: drawing trunks"
draw_trunks $trunk_order

# Label the ports, the supplies on their rings' outer rails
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
    trunk_port $net $index
    incr index
}

finish_cell
