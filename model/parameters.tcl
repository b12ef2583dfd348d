# Model parameters from block runs

namespace eval parameters {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable blocks [file join $root model blocks]

    # Cells that the block decks instantiate
    variable cells {
        vt_reference tap_string rail_switch slope_comparator switch_driver
        strongarm analog_mux level_up level_down
    }
    variable drawn {slope_comparator switch_driver}

    # Grids of the records
    variable codes {0 1 2 3 4 5 6 7}
    variable ron_from 1.50
    variable ron_to 1.90
    variable ron_step 0.05
    variable ron_drop 0.010
    variable commons {1.50 1.66 1.83 1.95}
    variable slopes {0.30 0.55 0.80}
    variable trip_rails {1 2 3 4 5}
    variable trip_slopes {0.10 0.30}

    # Late start of the rail comparator's ramp: 10 mV below the tap at 0.2 V/us, as a visit
    # that begins just below the tap. The front end's prediction time k*R*C is the design's.
    variable late_start_slope 0.20
    variable late_start_below 0.010
    variable comparator_lead_ns 60.0

    # Maximum time steps of the benches that these decks follow
    variable max_steps {taps 50e-9 coil 2e-9 railtrip 2e-9 driver 0.1e-9 strongarm 20e-9}

    # Ramp start of the slope comparator decks, after the supply and the inputs settle
    variable coil_settle 2e-6
    variable trip_settle 3e-6
    variable trip_below 0.060

    # Driver edges
    variable fire_at 1e-6
    variable stop_at 1.5e-6
    variable driver_end 2e-6

    # StrongARM timeline: a 0.25 mV/us ramp sampled at 1 MHz, then a level held on each side of
    # the tap while the clock pauses, each decided by one edge
    variable clock_period 1e-6
    variable clock_first 0.5e-6
    variable clock_edge 2e-9
    variable ramp_start 3e-6
    variable ramp_length 80e-6
    variable ramp_span 0.010
    variable ramp_phase 0.0000625
    variable held_levels {sense_below -0.020 sense_above 0.020 delay_below -0.010 delay_above 0.010}
    variable held_length 6e-6
    variable held_step 0.2e-6
    variable held_edge 5.3e-6
}

# Read named values that ngspice printed, failing on a failed, missing or garbled measure
proc parameters::read_measures {path names} {
    if {![file exists $path]} {
        error "$path: the simulator output is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the simulator output is empty"
    }

    # A failed measure keeps any old value, so its failure line must be caught by name
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*meas\w*\s+\w+\s+(\w+)\s.*failed} $line -> name]} {
            set name [string tolower $name]
            if {$name in $names} {
                error "$path: measure $name failed: '[string trim $line]'"
            }
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$path: $name has no number: '[string trim $line]'"
        }
        dict set values $name [expr {double($value)}]
    }

    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# Read a table that wrdata wrote with one scale and vector names, as a dict of columns
proc parameters::read_table {path columns} {
    if {![file exists $path]} {
        error "$path: the waveform table is missing"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path: the waveform table has fewer than two rows"
    }

    set header [lmap name [lindex $lines 0] {string tolower $name}]
    set places {}
    foreach column $columns {
        set place [lsearch -exact $header [string tolower $column]]
        if {$place < 0} {
            error "$path: the waveform table has no column $column"
        }
        lappend places $place
    }

    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "$path: row $row has [llength $line] fields, not [llength $header]"
        }
        foreach column $columns place $places {
            set value [lindex $line $place]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path: row $row has no number for $column: '$value'"
            }
            dict lappend table $column [expr {double($value)}]
        }
    }
    return $table
}

# Subtract one column from another, point by point
proc parameters::difference {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

# First time at or after a start at which a waveform crosses a level, linearly interpolated
proc parameters::crossing {times values level edge {from 0.0} {what waveform}} {
    if {$edge ni {rise fall either}} {
        error "crossing: edge must be rise, fall or either, not $edge"
    }
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time >= $from} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            set rising [expr {$below_before && !$below_now}]
            set falling [expr {!$below_before && $below_now}]
            if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
                set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
                set found [expr {$previous_time + $fraction * ($time - $previous_time)}]
                if {$found >= $from} {
                    return $found
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error [format "%s never crosses %.4g V (%s) after %.4g us" $what $level $edge [expr {$from * 1e6}]]
}

# Value of a waveform at a time, linearly interpolated
proc parameters::value_at {times values time {what waveform}} {
    if {![llength $times] || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%s has no value at %.4g us" $what [expr {$time * 1e6}]]
    }
    set previous_time ""
    foreach now $times value $values {
        if {$now >= $time} {
            if {$previous_time eq "" || $now == $previous_time} {
                return $value
            }
            set fraction [expr {($time - $previous_time) / ($now - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $now
        set previous_value $value
    }
}

# Largest value of a waveform over a window
proc parameters::window_max {times values from to} {
    set largest ""
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error [format "no sample between %.4g and %.4g us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    return $largest
}

# Tap voltages above VMID for each code, checked to have settled between two readings
proc parameters::taps_from {values codes {tolerance 0.0001}} {
    set vmid [dict get $values vmid]
    set taps [dict create]
    foreach code $codes {
        set row {}
        for {set k 1} {$k <= 5} {incr k} {
            set late [dict get $values tap${k}_c$code]
            set early [dict get $values tap${k}_c${code}_early]
            if {abs($late - $early) > $tolerance} {
                error [format "tap %d at code %d moved %.3f mV in the last 10 us, so it has not settled" \
                    $k $code [expr {($late - $early) * 1e3}]]
            }
            lappend row [expr {$late - $vmid}]
        }
        dict set taps $code $row
    }
    return $taps
}

# Resistance from a voltage across a device and the current through it, both positive
proc parameters::resistance {volts amperes} {
    if {$volts <= 0} {
        error "resistance: the voltage across the switch is $volts V, not positive"
    }
    if {$amperes <= 0} {
        error "resistance: the current is $amperes A, so it does not flow from drain to source"
    }
    return [expr {double($volts) / $amperes}]
}

# On-resistance points from the DC sweep, rail voltage rising
proc parameters::ron_points {table sweep current drop} {
    set points {}
    set previous ""
    foreach volts [dict get $table $sweep] amperes [dict get $table $current] {
        if {$previous ne "" && $volts <= $previous} {
            error "ron: rail voltage $volts V does not rise after $previous V"
        }
        set previous $volts
        # The drop source's current flows out of its positive end into the drain
        lappend points [list $volts [resistance $drop [expr {-$amperes}]]]
    }
    if {[llength $points] < 2} {
        error "ron: fewer than two points"
    }
    return $points
}

# Coil comparator output time against the true crossing, in ns, late positive
proc parameters::residual_ns {table vhalf settle} {
    set times [dict get $table time]
    set gap [difference [dict get $table v(coil)] [dict get $table v(rail)]]
    set fire [dict get $table v(fire)]
    if {[window_max $times $fire [expr {$settle * 0.75}] $settle] > $vhalf} {
        error "FIRE is high before the ramp"
    }
    set crossed [crossing $times $gap 0.0 rise $settle "COIL minus the rail"]
    set fired [crossing $times $fire $vhalf rise $settle FIRE]
    return [expr {($fired - $crossed) * 1e9}]
}

# Rail minus tap when the rail comparator's output rises, in mV
proc parameters::trip_mv {table rail vhalf settle} {
    set times [dict get $table time]
    set stop [dict get $table v(stop$rail)]
    if {[window_max $times $stop [expr {$settle * 0.75}] $settle] > $vhalf} {
        error "STOP of rail $rail is high before the ramp"
    }
    set stopped [crossing $times $stop $vhalf rise $settle "STOP of rail $rail"]
    set gap [difference [dict get $table v(rail$rail)] [dict get $table v(tap$rail)]]
    return [expr {[value_at $times $gap $stopped "rail $rail minus its tap"] * 1e3}]
}

# Offset and lateness from the trips at two slopes: trip = offset + slope x late
proc parameters::trip_line {first_slope first_trip second_slope second_trip} {
    if {$first_slope == $second_slope} {
        error "trip_line: both trips were taken at $first_slope V/us"
    }
    # mV over V/us is ns
    set late [expr {($second_trip - $first_trip) / double($second_slope - $first_slope)}]
    set offset [expr {$first_trip - $first_slope * $late}]
    return [list $offset $late]
}

# Rail minus tap at the trip of the model's comparator on a ramp that starts below the tap:
# the predicted slope builds up through a first-order lag, in mV
proc parameters::lagged_trip_mv {offset_mv late_ns slope below_mv lead_ns lag_ns} {
    set margin_at_start [expr {-$below_mv - $offset_mv}]
    if {$margin_at_start >= 0.0} {
        error "the ramp starts above the trip point ($below_mv mV below, offset $offset_mv mV)"
    }

    # Find the ramp time at which the predicted margin crosses zero, slope in mV/ns
    set low 0.0
    set high [expr {($below_mv + $offset_mv) / $slope + 10.0 * $lead_ns}]
    for {set step 0} {$step < 60} {incr step} {
        set time [expr {($low + $high) / 2.0}]
        set built [expr {$lag_ns > 0.0 ? 1.0 - exp(-$time / $lag_ns) : 1.0}]
        set margin [expr {$slope * $time - $below_mv - $offset_mv + $lead_ns * $slope * $built}]
        if {$margin > 0.0} {
            set high $time
        } else {
            set low $time
        }
    }
    return [expr {$slope * ($high + $lead_ns + $late_ns) - $below_mv}]
}

# Lag of the predicted slope that gives a measured late-start trip, in ns
proc parameters::comparator_lag_ns {offset_mv late_ns slope below_mv lead_ns trip_mv} {
    foreach {name value} [list offset $offset_mv lateness $late_ns slope $slope below $below_mv lead $lead_ns trip $trip_mv] {
        if {![string is double -strict $value]} {
            error "comparator_lag_ns: $name '$value' is not a number"
        }
    }
    if {$slope <= 0.0 || $lead_ns <= 0.0} {
        error "comparator_lag_ns: slope and lead must be positive"
    }
    set longest 5000.0
    if {$trip_mv <= [lagged_trip_mv $offset_mv $late_ns $slope $below_mv $lead_ns 0.0]} {
        return 0.0
    }
    if {$trip_mv > [lagged_trip_mv $offset_mv $late_ns $slope $below_mv $lead_ns $longest]} {
        error [format "a late-start trip of %.2f mV needs a lag beyond %.0f ns" $trip_mv $longest]
    }
    set low 0.0
    set high $longest
    for {set step 0} {$step < 60} {incr step} {
        set lag [expr {($low + $high) / 2.0}]
        if {[lagged_trip_mv $offset_mv $late_ns $slope $below_mv $lead_ns $lag] > $trip_mv} {
            set high $lag
        } else {
            set low $lag
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Driver delays from FIRE and from STOP to GN, in ns
proc parameters::driver_delays {table vhalf fire_at stop_at} {
    set times [dict get $table time]
    set gn [dict get $table v(gn)]
    set armed_from [expr {$fire_at / 2}]
    set fired [crossing $times [dict get $table v(fire)] $vhalf rise $armed_from FIRE]
    set closed [crossing $times $gn $vhalf rise $armed_from GN]
    if {$closed < $fired} {
        error "GN rose before FIRE"
    }
    set stopped [crossing $times [dict get $table v(stop)] $vhalf rise $closed STOP]
    set opened [crossing $times $gn $vhalf fall $closed GN]
    if {$opened < $stopped} {
        error "GN fell before STOP"
    }
    return [list [expr {($closed - $fired) * 1e9}] [expr {($opened - $stopped) * 1e9}]]
}

# Logic level of an output within 10 % of either rail
proc parameters::logic_level {volts supply {what output}} {
    if {$volts > 0.9 * $supply} {
        return 1
    }
    if {$volts < 0.1 * $supply} {
        return 0
    }
    error [format "%s at %.3f V is no logic level on %.2f V" $what $volts $supply]
}

# Larger of two delays
proc parameters::worst_delay {first second} {
    expr {$first > $second ? $first : $second}
}

# StrongARM offset, output sense and delay from the ramp and the held levels
proc parameters::strongarm_figures {table vddl} {
    variable clock_period
    variable ramp_start
    variable ramp_length

    set times [dict get $table time]
    set low [dict get $table v(low)]
    set clock [dict get $table v(clkl)]
    set diff [difference [dict get $table v(inp)] [dict get $table v(inn)]]
    set half [expr {$vddl / 2.0}]

    # Find every rising clock edge of the ramp
    set ramp_end [expr {$ramp_start + $ramp_length}]
    set ramp_edges {}
    set from $ramp_start
    while {![catch {crossing $times $clock $half rise $from CLK} edge] && $edge < $ramp_end} {
        lappend ramp_edges $edge
        set from [expr {$edge + $clock_period / 4}]
    }
    if {[llength $ramp_edges] < 4} {
        error "StrongARM: only [llength $ramp_edges] clock edges during the ramp"
    }

    # Read LOW after each held edge, and time it from CLK where LOW changes
    set held [dict create]
    foreach step [strongarm_held] {
        lassign $step name level step_at edge_at
        set edge [crossing $times $clock $half rise [expr {$edge_at - $clock_period / 4}] CLK]
        set overdrive [value_at $times $diff $edge]
        if {abs($overdrive - $level) > 0.001} {
            error [format "StrongARM: the edge at %.2f us saw %.2f mV, not %+.0f mV" \
                [expr {$edge * 1e6}] [expr {$overdrive * 1e3}] [expr {$level * 1e3}]]
        }
        set sample [expr {$edge + 0.4 * $clock_period}]
        dict set held $name level [logic_level [value_at $times $low $sample LOW] $vddl \
            [format "LOW at %+.0f mV" [expr {$level * 1e3}]]]
        if {![catch {crossing $times $low $half either $edge LOW} moved] && $moved < $sample} {
            dict set held $name delay [expr {($moved - $edge) * 1e9}]
        }
    }
    set below [dict get $held sense_below level]
    set above [dict get $held sense_above level]
    if {$below == $above} {
        error "StrongARM: LOW is $below on both sides of the tap"
    }

    # Take the threshold halfway between the edge that changed LOW and the edge before it
    set first [lindex $ramp_edges 0]
    set last [lindex $ramp_edges end]
    set start [value_at $times $low [expr {$first - 0.1 * $clock_period}] LOW]
    if {[logic_level $start $vddl "LOW at the start of the ramp"] == $above} {
        error [format "StrongARM: LOW was already clear of its level below the tap at the start of\
            the ramp, so the offset lies below %+.1f mV" [expr {[value_at $times $diff $first] * 1e3}]]
    }
    if {[catch {crossing $times $low $half [expr {$below ? "fall" : "rise"}] $first LOW} changed]
        || $changed > $ramp_end} {
        error [format "StrongARM: LOW never changed during the ramp, so the offset lies beyond %+.1f mV" \
            [expr {[value_at $times $diff $last] * 1e3}]]
    }
    set place -1
    foreach edge $ramp_edges {
        if {$edge < $changed} {
            incr place
        }
    }
    if {$place < 1} {
        error "StrongARM: LOW changed at the first edge of the ramp, so the offset lies below the ramp"
    }
    set deciding [lindex $ramp_edges $place]
    set before [lindex $ramp_edges [expr {$place - 1}]]
    set offset [expr {([value_at $times $diff $deciding] + [value_at $times $diff $before]) / 2 * 1e3}]

    foreach name {delay_below delay_above} {
        if {![dict exists $held $name delay]} {
            error "StrongARM: LOW did not change at the $name edge"
        }
    }
    set below_delay [dict get $held delay_below delay]
    set above_delay [dict get $held delay_above delay]
    return [dict create offset_mv $offset low_below $below low_above $above \
        delay_below_ns $below_delay delay_above_ns $above_delay \
        delay_ns [worst_delay $below_delay $above_delay]]
}

# Held levels of the StrongARM deck after the ramp: name, rail minus tap, step time and edge time
proc parameters::strongarm_held {} {
    variable ramp_start
    variable ramp_length
    variable held_levels
    variable held_length
    variable held_step
    variable held_edge

    set steps {}
    set segment [expr {$ramp_start + $ramp_length}]
    foreach {name level} $held_levels {
        lappend steps [list $name $level [expr {$segment + $held_step}] [expr {$segment + $held_edge}]]
        set segment [expr {$segment + $held_length}]
    }
    return $steps
}

# End of the StrongARM deck
proc parameters::strongarm_end {} {
    variable ramp_start
    variable ramp_length
    variable held_levels
    variable held_length
    expr {$ramp_start + $ramp_length + [llength $held_levels] / 2 * $held_length}
}

# Clock points of the StrongARM deck: every period through the ramp, then one edge for each held level
proc parameters::strongarm_clock {high} {
    variable clock_period
    variable clock_first
    variable clock_edge
    variable ramp_start
    variable ramp_length

    set edges {}
    set count [expr {int(ceil(($ramp_start + $ramp_length - $clock_first) / $clock_period))}]
    for {set n 0} {$n < $count} {incr n} {
        lappend edges [expr {$clock_first + $n * $clock_period}]
    }
    foreach step [strongarm_held] {
        lappend edges [lindex $step 3]
    }

    set points {0 0}
    foreach edge $edges {
        set fall [expr {$edge + $clock_period / 2}]
        lappend points $edge 0 [expr {$edge + $clock_edge}] $high $fall $high [expr {$fall + $clock_edge}] 0
    }
    return $points
}

# Rail points of the StrongARM deck: the ramp through the tap, then each held level
proc parameters::strongarm_rail {tap} {
    variable clock_edge
    variable ramp_start
    variable ramp_length
    variable ramp_span
    variable ramp_phase

    set level [expr {$tap + $ramp_span + $ramp_phase}]
    set bottom [expr {$tap - $ramp_span + $ramp_phase}]
    set points [list 0 $bottom $ramp_start $bottom [expr {$ramp_start + $ramp_length}] $level]
    foreach step [strongarm_held] {
        lassign $step name offset step_at
        lappend points $step_at $level [expr {$step_at + $clock_edge}] [expr {$tap + $offset}]
        set level [expr {$tap + $offset}]
    }
    return $points
}

# Child CPU time from the output of bash's times
proc parameters::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} {
        error "no CPU time in '[string trim $text]'"
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            error "no CPU time in '[lindex $lines 1]'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

# Fill the placeholders of a deck template, failing on any left over
proc parameters::fill_template {text values} {
    set filled [string map $values $text]
    if {[regexp {@[A-Z0-9_]+@} $filled placeholder]} {
        error "template: no value for $placeholder"
    }
    return $filled
}

# Check a simulator log for errors and for the intended temperature
proc parameters::check_log {path temperature} {
    if {![file exists $path]} {
        error "$path: the simulator log is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\M.*$} {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*simulation\(s\) aborted.*$} {(?n)^.*failed!.*$}
    } {
        if {[regexp $pattern $text line]} {
            error "$path: ngspice reported '[string trim $line]'"
        }
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = ([-0-9.]+)} $text]
    if {![llength $temperatures]} {
        error "$path: no analysis ran"
    }
    foreach {line used} $temperatures {
        if {abs($used - $temperature) > 0.01} {
            error "$path: an analysis ran at $used C, not $temperature C"
        }
    }
}

# Short token of a number for a figure name (1.66 gives 1p66)
proc parameters::token {value {format %.2f}} {
    string map {. p - m} [format $format $value]
}

# Text of the parameter file
proc parameters::records {results} {
    set lines [list "# Model parameters from block runs" "corner [dict get $results corner]"]
    foreach comment [dict get $results comments] {
        lappend lines "# $comment"
    }
    dict for {code row} [dict get $results taps] {
        lappend lines "tap $code [join [lmap volts $row {format %.5f $volts}]]"
    }
    foreach point [dict get $results ron] {
        lappend lines [format "ron %.2f %.4f" {*}$point]
    }
    foreach point [dict get $results coil] {
        lappend lines [format "coil_residual %.2f %.2f %.2f" {*}$point]
    }
    foreach point [dict get $results trip] {
        lappend lines [format "rail_trip %.4f %.3f %.3f" {*}$point]
    }
    lappend lines [format "comparator %.1f %.1f" {*}[dict get $results comparator]]
    lappend lines [format "driver %.3f %.3f" {*}[dict get $results driver]]
    lappend lines [format "strongarm %.3f %d %d %.3f" {*}[dict get $results strongarm]]
    return "[join $lines \n]\n"
}

# Fail the run with a message on stderr
proc parameters::fail {message} {
    puts stderr "parameters: $message"
    exit 1
}

# Print one figure
proc parameters::show {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Write a deck from its template and run it in the run folder
proc parameters::simulate {block values} {
    variable blocks
    variable folder
    variable temperature
    variable cpu

    set channel [open [file join $blocks $block.sp]]
    set template [read $channel]
    close $channel
    set deck [file join $folder $block.sp]
    set log [file join $folder $block.log]
    set channel [open $deck w]
    puts -nonewline $channel [fill_template $template $values]
    close $channel

    puts "parameters: running $block"
    set script {cd "$0" && ngspice -b "$1" >"$2" 2>&1; status=$?; times; exit $status}
    if {[catch {exec bash -c $script $folder $deck $log} output]} {
        check_log $log $temperature
        error "ngspice failed on $deck; see $log"
    }
    dict set cpu $block [cpu_seconds $output]
    check_log $log $temperature
    return $log
}

# Run every block and write the parameter file
proc parameters::main {arguments} {
    global env
    variable root
    variable cells
    variable drawn
    variable codes
    variable folder
    variable temperature
    variable cpu [dict create]
    variable max_steps
    foreach name {
        ron_from ron_to ron_step ron_drop commons slopes trip_rails trip_slopes coil_settle
        trip_settle trip_below fire_at stop_at driver_end late_start_slope late_start_below comparator_lead_ns
    } {
        variable $name
    }

    # Read the arguments
    set output ""
    set scale 1.0
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--step-scale"} {
            set arguments [lassign $arguments scale]
            if {![string is double -strict $scale] || $scale <= 0} {
                fail "--step-scale needs a positive number"
            }
        } elseif {$output eq ""} {
            set output $argument
        } else {
            fail "usage: tclsh model/parameters.tcl ?OUTFILE? ?--step-scale FACTOR?"
        }
    }

    # Require signoff's environment
    foreach name {
        SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VLOGIC
    } {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; run this through a signoff command bench"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set temperature $env(SIGNOFF_TEMP)
    set vdd $env(SIGNOFF_VDD)
    set vlogic $env(SIGNOFF_VLOGIC)
    set vhalf [expr {$vdd / 2.0}]
    if {$output eq ""} {
        set output [file join $folder parameters.txt]
    }

    # Require every cell, and note which come from a layout
    set channel [open $env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel
    set comments [list "at $vdd V, $vlogic V and $temperature C"]
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            fail "$env(SIGNOFF_NETLIST) has no $cell: list it in the bench's cell"
        }
    }
    foreach cell $drawn {
        if {[regexp -line "^\\*\\s*$cell, extracted" $netlist]} {
            lappend comments "$cell from its extracted layout"
        } else {
            lappend comments "$cell from its schematic"
        }
    }
    foreach comment $comments {
        puts "# $comment"
    }

    # Mismatch off, because the model takes the blocks without it
    set channel [open $env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $header]} {
        fail "$env(SIGNOFF_HEADER) does not turn mismatch off; the parameters are taken without mismatch"
    }

    # Start ngspice as signoff starts its decks: one thread, the hsa compatibility mode for the
    # switch's fingers, and no model parameter check. At ss the kit's thick-oxide NMOS bin of
    # the comparator's 0.75/13.5 sinks gives a negative Pclm, which the check calls fatal.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    set common [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]
    set steps [dict map {block step} $max_steps {expr {$step * $scale}}]
    set results [dict create corner $env(SIGNOFF_CORNER) comments $comments]

    if {[catch {
        # Taps at every trim code
        set log [simulate taps [list {*}$common @MAX_STEP@ [dict get $steps taps]]]
        set names vmid
        foreach code $codes {
            for {set k 1} {$k <= 5} {incr k} {
                lappend names tap${k}_c$code tap${k}_c${code}_early
            }
        }
        set taps [taps_from [read_measures $log $names] $codes]
        dict set results taps $taps
        dict for {code row} $taps {
            set k 0
            foreach volts $row {
                show tap_code${code}_rail[incr k]_mv [expr {$volts * 1e3}] %.2f
            }
        }
        set levels [lmap volts [dict get $taps 4] {expr {1.5 + $volts}}]

        # Rail switch on-resistance
        simulate ron [list {*}$common @RON_FROM@ $ron_from @RON_TO@ $ron_to @RON_STEP@ $ron_step]
        set table [read_table [file join $folder ron.txt] {v-sweep i(vdrop)}]
        set points [ron_points $table v-sweep i(vdrop) $ron_drop]
        dict set results ron $points
        foreach point $points {
            lassign $point volts ohms
            show ron_[token $volts]_ohm $ohms %.3f
        }

        # Coil comparator on its grid
        set runs {}
        foreach common_volts $commons {
            foreach slope $slopes {
                set name coil_[token $common_volts]_[token $slope].txt
                lappend runs "alterparam common=$common_volts" "alterparam slope=$slope" reset
                lappend runs {tran 0.5n $&tend 0 $&max_step} "wrdata $name v(coil) v(rail) v(fire)"
            }
        }
        simulate coil [list {*}$common @MAX_STEP@ [dict get $steps coil] @RUNS@ [join $runs \n]]
        set points {}
        foreach common_volts $commons {
            foreach slope $slopes {
                set path [file join $folder coil_[token $common_volts]_[token $slope].txt]
                set table [read_table $path {time v(coil) v(rail) v(fire)}]
                if {[catch {residual_ns $table $vhalf $coil_settle} residual]} {
                    error "coil comparator at $common_volts V and $slope V/us: $residual"
                }
                lappend points [list $common_volts $slope $residual]
                show coil_residual_cm[token $common_volts]_slope[token $slope]_ns $residual %.2f
            }
        }
        dict set results coil $points

        # Rail comparator at two slopes
        set vectors {}
        foreach rail $trip_rails {
            lappend vectors v(rail$rail) v(tap$rail) v(stop$rail)
        }
        set runs {}
        foreach slope $trip_slopes {
            lappend runs "alterparam slope=$slope" reset {tran 0.5n $&tend 0 $&max_step}
            lappend runs "wrdata railtrip_[token $slope].txt [join $vectors]"
        }
        lappend runs "alterparam slope=$late_start_slope" "alterparam below=$late_start_below" reset
        lappend runs {tran 0.5n $&tend 0 $&max_step} "wrdata railtrip_late_start.txt [join $vectors]"
        set values [list {*}$common @MAX_STEP@ [dict get $steps railtrip] @RUNS@ [join $runs \n]]
        foreach rail $trip_rails {
            lappend values @TAP$rail@ [format %.5f [lindex $levels [expr {$rail - 1}]]]
        }
        simulate railtrip $values
        set trips [dict create]
        foreach slope $trip_slopes {
            set table [read_table [file join $folder railtrip_[token $slope].txt] [list time {*}$vectors]]
            foreach rail $trip_rails {
                if {[catch {trip_mv $table $rail $vhalf $trip_settle} trip]} {
                    error "rail comparator at $slope V/us: $trip"
                }
                if {abs($trip) > $trip_below * 1e3} {
                    error [format "rail %d tripped %.1f mV from its tap, outside the ramp" $rail $trip]
                }
                dict set trips $rail $slope $trip
                show rail_trip_rail${rail}_slope[token $slope]_mv $trip %.3f
            }
        }
        set points {}
        foreach rail $trip_rails {
            lassign $trip_slopes first second
            set line [trip_line $first [dict get $trips $rail $first] $second [dict get $trips $rail $second]]
            lassign $line offset late
            lappend points [list [lindex $levels [expr {$rail - 1}]] $offset $late]
            show rail_trip_rail${rail}_offset_mv $offset %.3f
            show rail_trip_rail${rail}_late_ns $late %.3f
        }
        dict set results trip $points

        # Lag of the comparator's prediction from the ramps that start just below the tap
        set table [read_table [file join $folder railtrip_late_start.txt] [list time {*}$vectors]]
        set lags {}
        foreach rail $trip_rails point $points {
            if {[catch {trip_mv $table $rail $vhalf $trip_settle} trip]} {
                error "rail comparator on a late start: $trip"
            }
            show rail_trip_rail${rail}_late_start_mv $trip %.3f
            lassign $point common_volts offset late
            if {[catch {comparator_lag_ns $offset $late $late_start_slope [expr {$late_start_below * 1e3}] \
                    $comparator_lead_ns $trip} lag]} {
                error "rail $rail: $lag"
            }
            show rail_trip_rail${rail}_lag_ns $lag %.1f
            lappend lags $lag
        }
        set lag [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
        dict set results comparator [list $comparator_lead_ns $lag]
        show comparator_lag_ns $lag %.1f

        # Switch driver into the rail 5 switch
        simulate driver [list {*}$common @MAX_STEP@ [dict get $steps driver] @TEND@ $driver_end \
            @FIRE_AT@ $fire_at @STOP_AT@ $stop_at @TAP5@ [format %.5f [lindex $levels 4]]]
        set table [read_table [file join $folder driver.txt] {time v(fire) v(stop) v(gn)}]
        lassign [driver_delays $table $vhalf $fire_at $stop_at] on off
        dict set results driver [list $on $off]
        show driver_on_ns $on %.3f
        show driver_off_ns $off %.3f

        # StrongARM on tap 3 with a paused clock
        set tap [lindex $levels 2]
        set clock [join [lmap value [strongarm_clock $vlogic] {format %.8g $value}]]
        set rail [join [lmap value [strongarm_rail $tap] {format %.8g $value}]]
        simulate strongarm [list {*}$common @MAX_STEP@ [dict get $steps strongarm] \
            @TEND@ [format %.6g [strongarm_end]] @TAP3@ [format %.5f $tap] @CLOCK@ $clock @RAIL@ $rail]
        set table [read_table [file join $folder strongarm.txt] {time v(clkl) v(low) v(inp) v(inn)}]
        set figures [strongarm_figures $table $vlogic]
        dict set results strongarm [lmap key {offset_mv low_below low_above delay_ns} {dict get $figures $key}]
        show strongarm_offset_mv [dict get $figures offset_mv] %.3f
        show strongarm_low_below [dict get $figures low_below] %d
        show strongarm_low_above [dict get $figures low_above] %d
        show strongarm_delay_below_ns [dict get $figures delay_below_ns] %.3f
        show strongarm_delay_above_ns [dict get $figures delay_above_ns] %.3f
        show strongarm_delay_ns [dict get $figures delay_ns] %.3f
    } message]} {
        fail $message
    }

    # Report the CPU time of each block
    set total 0.0
    dict for {block seconds} $cpu {
        show cpu_${block}_s $seconds %.1f
        dict lappend results comments [format "%s ran in %.1f s of CPU" $block $seconds]
        set total [expr {$total + $seconds}]
    }
    show cpu_total_s $total %.1f
    if {$scale != 1.0} {
        dict lappend results comments "every maximum time step scaled by $scale"
    }

    set channel [open $output w]
    puts -nonewline $channel [records $results]
    close $channel
    puts "parameters: wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    parameters::main $::argv
}
