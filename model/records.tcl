# Model run records

namespace eval records {
    variable fields 18
}

# Read a model run's cycle records as a list of lists, one a coil cycle
proc records::read_file {path} {
    variable fields
    if {![file exists $path]} {
        error "no records file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != $fields} {
            error "$path:$line_number: expected $fields fields, found [llength $line]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$line_number: '$value' is not a number"
            }
        }
        if {[lindex $line 0] != [llength $rows] + 1} {
            error "$path:$line_number: cycle [lindex $line 0] out of order"
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no cycle records"
    }
    return $rows
}

# Name the fields of one record
proc records::low_mv {row rail} {
    return [lindex $row $rail]
}

proc records::high_mv {row rail} {
    return [lindex $row [expr {5 + $rail}]]
}

proc records::mean_mv {row rail} {
    return [lindex $row [expr {10 + $rail}]]
}

proc records::rail_energy_nj {row} {
    return [lindex $row 16]
}

proc records::coil_energy_nj {row} {
    return [lindex $row 17]
}

# Tell whether every rail stayed inside its window over a cycle
proc records::in_window {row window_low_mv window_high_mv} {
    for {set rail 1} {$rail <= 5} {incr rail} {
        if {[low_mv $row $rail] < $window_low_mv || [high_mv $row $rail] > $window_high_mv} {
            return 0
        }
    }
    return 1
}

# Count the coil cycles until every rail is inside its window and stays there to the end of
# the run; an empty result means the rails never settled
proc records::rise_cycles {rows window_low_mv window_high_mv} {
    set settled ""
    for {set index [expr {[llength $rows] - 1}]} {$index >= 0} {incr index -1} {
        if {![in_window [lindex $rows $index] $window_low_mv $window_high_mv]} {
            break
        }
        set settled [expr {$index + 1}]
    }
    return $settled
}

# Check a range of cycles against the records
proc records::require_cycles {rows first last} {
    if {$first < 1 || $last < $first || $last > [llength $rows]} {
        error "cycles $first to $last are not in a run of [llength $rows] cycles"
    }
}

# Power into the rails over power leaving the coil, in percent, over a range of cycles
proc records::efficiency_pct {rows first last} {
    require_cycles $rows $first $last
    set into_rails 0.0
    set from_coil 0.0
    foreach row [lrange $rows [expr {$first - 1}] [expr {$last - 1}]] {
        set into_rails [expr {$into_rails + [rail_energy_nj $row]}]
        set from_coil [expr {$from_coil + [coil_energy_nj $row]}]
    }
    if {$from_coil <= 0.0} {
        error "no energy left the coil in cycles $first to $last"
    }
    return [expr {100.0 * $into_rails / $from_coil}]
}

# Each rail's mean above VMID over a range of cycles, in mV
proc records::rail_means_mv {rows first last} {
    require_cycles $rows $first $last
    set means {}
    for {set rail 1} {$rail <= 5} {incr rail} {
        set sum 0.0
        foreach row [lrange $rows [expr {$first - 1}] [expr {$last - 1}]] {
            set sum [expr {$sum + [mean_mv $row $rail]}]
        }
        lappend means [expr {$sum / ($last - $first + 1)}]
    }
    return $means
}

# Largest difference between two lists of rail means, in magnitude
proc records::largest_difference {first_means second_means} {
    if {[llength $first_means] != 5 || [llength $second_means] != 5} {
        error "need five rail means on each side"
    }
    set largest 0.0
    foreach first $first_means second $second_means {
        set difference [expr {abs($first - $second)}]
        if {$difference > $largest} {
            set largest $difference
        }
    }
    return $largest
}
