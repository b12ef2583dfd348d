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
