# Gate netlist to SPICE
#
# Usage: tclsh scripts/gates_to_spice.tcl NETLIST.json CELLS.spice TOP OUTPUT.spice
# Ports keep their names, with bus bits written as name0, name1 and so on.
# Every cell's power pins go to VDDL (VPWR, VPB) and VSS (VGND, VNB).

package require json

namespace eval gates {
    variable power {VPWR VDDL VPB VDDL VGND VSS VNB VSS}
}

# Read a whole file or fail with its name
proc gates::slurp {path what} {
    if {![file exists $path]} {
        error "$what: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what: $path is empty"
    }
    return $text
}

# Collect the port order of every subcircuit in a cell library
proc gates::port_orders {text} {
    set orders [dict create]
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set pins {}
            foreach word $ports {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set orders $name $pins
        }
    }
    return $orders
}

# Convert one module of a Yosys JSON netlist
proc gates::convert {json_path library_path top} {
    variable power
    set text [slurp $json_path "gate netlist"]
    if {[catch {json::json2dict $text} design]} {
        error "gate netlist: $json_path is not valid JSON"
    }
    if {![dict exists $design modules $top]} {
        error "gate netlist: $json_path has no module $top"
    }
    set module [dict get $design modules $top]
    set orders [port_orders [slurp $library_path "cell library"]]

    # Name each bit after its port
    set names [dict create]
    set ports {}
    foreach {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            dict set names $bit $name
            lappend ports $name
            incr index
        }
    }

    # Instantiate each cell in its library pin order
    set lines {}
    set count 0
    foreach instance [lsort -dictionary [dict keys [dict get $module cells]]] {
        set cell [dict get $module cells $instance]
        set type [dict get $cell type]
        if {![dict exists $orders $type]} {
            error "gate netlist: cell $type of $instance is not in $library_path"
        }
        set connections [dict get $cell connections]
        set nodes {}
        foreach pin [dict get $orders $type] {
            if {[dict exists $power $pin]} {
                lappend nodes [dict get $power $pin]
            } elseif {[dict exists $connections $pin]} {
                set bit [lindex [dict get $connections $pin] 0]
                if {$bit in {0 1 x z}} {
                    error "gate netlist: pin $pin of $instance is tied to constant $bit"
                }
                if {[dict exists $names $bit]} {
                    lappend nodes [dict get $names $bit]
                } else {
                    lappend nodes "n$bit"
                }
            } else {
                error "gate netlist: pin $pin of $instance ($type) is not connected"
            }
        }
        incr count
        lappend lines "xg$count [join $nodes] $type"
    }
    if {![llength $lines]} {
        error "gate netlist: module $top in $json_path has no cells"
    }

    set result "* $top gate netlist, written by scripts/gates_to_spice.tcl from the Yosys netlist\n"
    append result ".subckt $top [join $ports] VDDL VSS\n"
    append result [join $lines \n] \n
    append result ".ends $top\n"
    return $result
}

# Run as a script
if {[info exists ::argv0] && [file tail $::argv0] eq "gates_to_spice.tcl"} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh gates_to_spice.tcl NETLIST.json CELLS.spice TOP OUTPUT.spice"
        exit 2
    }
    lassign $::argv json_path library_path top output
    if {[catch {gates::convert $json_path $library_path $top} result]} {
        puts stderr $result
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $result
    close $channel
    puts "wrote $output"
}
