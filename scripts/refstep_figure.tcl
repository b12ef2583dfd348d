# Reference step figures

namespace eval refstep {
    variable step 0.066
    variable taps 5
}

# Read the values named in a simulator log, failing on any that is missing or unreadable
proc refstep::read_values {path figure names} {
    if {![file exists $path]} {
        error "$path: $figure: the simulator output is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: $figure: the simulator output is empty"
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $figure: $name is printed twice"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$path: $figure: $name has no number: '$line'"
        }
        dict set values $name $value
    }

    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: $figure: no value for $name"
        }
    }
    return $values
}

# Worst tap error against k steps of 66 mV above the mid rail, in percent, sign kept
proc refstep::step_error_pct {path {suffix ""}} {
    variable step
    variable taps
    set names [list vmid$suffix]
    for {set k 1} {$k <= $taps} {incr k} {
        lappend names tap$k$suffix
    }
    set values [read_values $path step_error_pct $names]

    set vmid [dict get $values vmid$suffix]
    set worst 0.0
    for {set k 1} {$k <= $taps} {incr k} {
        set nominal [expr {$k * $step}]
        set error [expr {([dict get $values tap$k$suffix] - $vmid - $nominal) / $nominal * 100.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Trim code whose worst step error is smallest in magnitude, the lower code on a tie
proc refstep::best_code {errors} {
    if {[dict size $errors] == 0} {
        error "trim_code: no trim code was measured"
    }
    set best ""
    foreach code [lsort -integer [dict keys $errors]] {
        set error [dict get $errors $code]
        if {$best eq "" || abs($error) < abs([dict get $errors $best])} {
            set best $code
        }
    }
    return $best
}
