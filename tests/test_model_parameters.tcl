# Model parameters from block runs

source [file join $root model parameters.tcl]
set cases [file join $root tests cases model]

# Read taps and check that they settled
set names [concat vmid {*}[lmap k {1 2 3 4 5} {list tap${k}_c0 tap${k}_c0_early tap${k}_c4 tap${k}_c4_early}]]
set taps [parameters::taps_from [parameters::read_measures [file join $cases taps.log] $names] {0 4}]
check_near "tap 1 at code 4 above VMID" [lindex [dict get $taps 4] 0] 0.066 1e-6
check_near "tap 5 at code 4 above VMID" [lindex [dict get $taps 4] 4] 0.330 1e-6
check_near "tap 1 at code 0 from its late reading" [lindex [dict get $taps 0] 0] 0.04925 1e-6
check "codes in the order given" {[dict keys $taps] eq {0 4}}
check_error "tap still moving fails" {
    parameters::taps_from [parameters::read_measures [file join $cases taps_unsettled.log] $names] {0 4}
} "tap 3 at code 4 moved 1.000 mV*not settled"
puts "  taps done"

# Refuse failed, missing, garbled and repeated measures
check_error "failed measure fails" {
    parameters::read_measures [file join $cases taps_failed.log] $names
} "*taps_failed.log: measure tap2_c4 failed*"
check_error "garbled measure fails" {
    parameters::read_measures [file join $cases taps_garbled.log] $names
} "*taps_garbled.log: tap5_c0 has no number*"
check_error "measure never printed fails" {
    parameters::read_measures [file join $cases taps.log] [concat $names tap1_c7]
} "*taps.log: no value for tap1_c7"
set twice [scratch_file twice.log "vmid = 1.5\nvmid = 1.5\n"]
check_error "measure printed twice fails" {parameters::read_measures $twice vmid} "*twice.log: vmid is printed twice"
set nan [scratch_file nan.log "vmid = nan\n"]
check_error "nan fails" {parameters::read_measures $nan vmid} "*nan.log: vmid has no number*"
set missing [file join [pwd] build tests absent.log]
file delete $missing
check_error "missing output fails" {parameters::read_measures $missing vmid} "*absent.log: the simulator output is missing"
set empty [scratch_file empty.log ""]
check_error "empty output fails" {parameters::read_measures $empty vmid} "*empty.log: the simulator output is empty"
puts "  measures done"

# On-resistance from the DC sweep
set points [parameters::ron_points [parameters::read_table [file join $cases ron.txt] {v-sweep i(vdrop)}] \
    v-sweep i(vdrop) 0.010]
check "one point for each rail voltage" {[llength $points] == 3}
check_near "2 ohm at 1.5 V" [lindex $points 0 1] 2.0 1e-9
check_near "2.5 ohm at 1.9 V" [lindex $points 2 1] 2.5 1e-9
check_near "rail voltage kept" [lindex $points 2 0] 1.9 1e-9
check_error "current into the drain source fails" {
    parameters::ron_points [parameters::read_table [file join $cases ron_reversed.txt] {v-sweep i(vdrop)}] \
        v-sweep i(vdrop) 0.010
} "*does not flow from drain to source"
check_error "falling rail voltage fails" {
    parameters::ron_points {v-sweep {1.9 1.5} i(vdrop) {-4e-3 -5e-3}} v-sweep i(vdrop) 0.010
} "*1.5 V does not rise after 1.9 V"
check_error "one point fails" {parameters::ron_points {v-sweep 1.5 i(vdrop) -5e-3} v-sweep i(vdrop) 0.010} "*fewer than two*"
puts "  on-resistance done"

# Crossings of a triangle that rises through 1 V at 1 us and falls through it at 3 us
set times {0 2e-6 4e-6}
set values {0 2 0}
check_near "rising crossing" [parameters::crossing $times $values 1.0 rise] 1e-6 1e-15
check_near "falling crossing" [parameters::crossing $times $values 1.0 fall] 3e-6 1e-15
check_near "either takes the first" [parameters::crossing $times $values 1.0 either] 1e-6 1e-15
check_near "search starts at its time" [parameters::crossing $times $values 1.0 either 1.5e-6] 3e-6 1e-15
check_error "no crossing fails" {parameters::crossing $times $values 3.0 rise 0 OUT} "OUT never crosses 3 V (rise)*"
check_error "no rise after the start fails" {parameters::crossing $times $values 1.0 rise 1.5e-6 OUT} "OUT never crosses*"
check_error "unknown edge fails" {parameters::crossing $times $values 1.0 up} "crossing: edge must be*"
check_near "value interpolated" [parameters::value_at $times $values 3.5e-6] 0.5 1e-12
check_error "value beyond the run fails" {parameters::value_at $times $values 5e-6 GAP} "GAP has no value at 5 us"
puts "  crossings done"

# Coil comparator residual: the true crossing is at 2.6 us
set columns {time v(coil) v(rail) v(fire)}
set table [parameters::read_table [file join $cases coil.txt] $columns]
check_near "late output is positive" [parameters::residual_ns $table 1.65 2e-6] 11.0 0.01
set table [parameters::read_table [file join $cases coil_early.txt] $columns]
check_near "early output is negative" [parameters::residual_ns $table 1.65 2e-6] -10.0 0.01
set table [parameters::read_table [file join $cases coil_high.txt] $columns]
check_error "output high before the ramp fails" {parameters::residual_ns $table 1.65 2e-6} \
    "FIRE is high before the ramp"
check_error "short row fails" {parameters::read_table [file join $cases coil_garbled.txt] $columns} \
    "*coil_garbled.txt: row 3 has 3 fields, not 4"
check_error "missing column fails" {parameters::read_table [file join $cases coil.txt] {time v(stop)}} \
    "*coil.txt: the waveform table has no column v(stop)"
check_error "missing table fails" {parameters::read_table [file join $cases absent.txt] $columns} \
    "*absent.txt: the waveform table is missing"
set garbled [scratch_file garbled.txt " time v(fire)\n 0 0\n 1e-6 0.x1\n"]
check_error "garbled number fails" {parameters::read_table $garbled {time v(fire)}} \
    "*garbled.txt: row 3 has no number for v(fire)*"
puts "  coil comparator done"

# Rail trip: rail 1 ramps at 0.2 V/us through its tap at 1.566 V and STOP rises at 3.335 us
set table [parameters::read_table [file join $cases railtrip.txt] {time v(rail1) v(tap1) v(stop1)}]
check_near "trip is rail minus tap in mV" [parameters::trip_mv $table 1 1.65 3e-6] 7.0 0.001
check_error "trip of a rail not in the table fails" {parameters::trip_mv $table 2 1.65 3e-6} "*v(stop2)*"

# Offset and lateness from two slopes, given in either order
lassign [parameters::trip_line 0.1 5.0 0.3 11.0] offset late
check_near "lateness from the two slopes" $late 30.0 1e-9
check_near "offset at zero slope" $offset 2.0 1e-9
lassign [parameters::trip_line 0.3 11.0 0.1 5.0] offset late
check_near "lateness with the slopes reversed" $late 30.0 1e-9
check_near "offset with the slopes reversed" $offset 2.0 1e-9
lassign [parameters::trip_line 0.1 -3.0 0.3 -9.0] offset late
check_near "early trip gives a negative lateness" $late -30.0 1e-9
check_error "one slope twice fails" {parameters::trip_line 0.1 5.0 0.1 6.0} "trip_line: both trips*"

# Lag of the comparator's prediction from a ramp that starts 10 mV below the tap
check_near "no lag: trip is offset plus slope times lateness" \
    [parameters::lagged_trip_mv 4.0 30.0 0.2 10.0 60.0 0.0] [expr {4.0 + 0.2 * 30.0}] 1e-6
set lagged [parameters::lagged_trip_mv 4.0 30.0 0.2 10.0 60.0 200.0]
check "a 200 ns lag trips later than none" {$lagged > 10.0 + 1.0}
check_near "lag recovered from its own trip" [parameters::comparator_lag_ns 4.0 30.0 0.2 10.0 60.0 $lagged] 200.0 0.5
check_near "lag recovered with offset and lateness of another sign" \
    [parameters::comparator_lag_ns -3.0 -5.0 0.2 10.0 60.0 [parameters::lagged_trip_mv -3.0 -5.0 0.2 10.0 60.0 80.0]] 80.0 0.5
check_near "a trip at the long-ramp line gives no lag" [parameters::comparator_lag_ns 4.0 30.0 0.2 10.0 60.0 10.0] 0.0 1e-9
check_error "a trip beyond any lag fails" {parameters::comparator_lag_ns 4.0 30.0 0.2 10.0 60.0 80.0} "*needs a lag beyond*"
check_error "a ramp that starts past the trip point fails" {parameters::lagged_trip_mv -12.0 30.0 0.2 10.0 60.0 100.0} "*starts above the trip point*"
check_error "a garbled trip fails" {parameters::comparator_lag_ns 4.0 30.0 0.2 10.0 60.0 tenmv} "*trip 'tenmv' is not a number*"
puts "  rail trip done"

# Driver: FIRE at 1.001 us closes at 1.003 us, STOP at 1.501 us opens at 1.505 us
set table [parameters::read_table [file join $cases driver.txt] {time v(fire) v(stop) v(gn)}]
lassign [parameters::driver_delays $table 1.65 1e-6 1.5e-6] on off
check_near "closing delay" $on 2.0 0.001
check_near "opening delay" $off 4.0 0.001
set early [dict create time {0 0.5e-6 0.8e-6 0.802e-6 1.0e-6 1.002e-6 2e-6} \
    v(fire) {0 0 0 0 0 3.3 3.3} v(stop) {0 0 0 0 0 0 0} v(gn) {0 0 0 3.3 3.3 3.3 3.3}]
check_error "GN before FIRE fails" {parameters::driver_delays $early 1.65 1e-6 1.5e-6} "GN rose before FIRE"
puts "  driver done"

# Logic levels and the worst delay
check "high level" {[parameters::logic_level 1.75 1.8] == 1}
check "low level" {[parameters::logic_level 0.05 1.8] == 0}
check_error "level between the rails fails" {parameters::logic_level 0.9 1.8 LOW} "LOW at 0.900 V is no logic level*"
check_near "worst delay second" [parameters::worst_delay 4.0 6.0] 6.0 1e-12
check_near "worst delay first" [parameters::worst_delay 6.0 4.0] 6.0 1e-12

# Write the table a StrongARM would give, deciding at a threshold with given delays
proc strongarm_case {threshold below_level below_delay above_delay} {
    set tap 1.698
    set half 0.9
    set clock [parameters::strongarm_clock 1.8]
    set rail [parameters::strongarm_rail $tap]

    # Hold the last points to the end of the run, as the simulator's sources do
    set end [parameters::strongarm_end]
    lappend clock $end [lindex $clock end]
    lappend rail $end [lindex $rail end]
    set clock_times [lmap {time value} $clock {set time}]
    set clock_values [lmap {time value} $clock {set value}]
    set rail_times [lmap {time value} $rail {set time}]
    set rail_values [lmap {time value} $rail {set value}]

    # Decide at the middle of each rising edge and move LOW over 1 ns about its delay
    set state [expr {!$below_level}]
    set changes {}
    for {set i 0} {$i < [llength $clock_values] - 1} {incr i} {
        if {[lindex $clock_values $i] != 0 || [lindex $clock_values $i+1] == 0} {
            continue
        }
        set decided [expr {[lindex $clock_times $i] + 1e-9}]
        set difference [expr {[parameters::value_at $rail_times $rail_values $decided] - $tap}]
        set next [expr {$difference < $threshold ? $below_level : !$below_level}]
        if {$next != $state} {
            set delay [expr {$next == $below_level ? $below_delay : $above_delay}]
            lappend changes [expr {$decided + $delay}] $next
            set state $next
        }
    }

    # Sample every 50 ns and about every clock point and LOW change
    set times {}
    for {set n 0} {$n * 50e-9 < $end} {incr n} {
        lappend times [expr {$n * 50e-9}]
    }
    lappend times $end
    lappend times {*}$clock_times
    foreach {time next} $changes {
        lappend times [expr {$time - 0.5e-9}] [expr {$time + 0.5e-9}]
    }
    set times [lsort -real -unique $times]

    set table [dict create time $times v(clkl) {} v(low) {} v(inp) {} v(inn) {}]
    foreach time $times {
        dict lappend table v(clkl) [parameters::value_at $clock_times $clock_values $time]
        dict lappend table v(inp) [parameters::value_at $rail_times $rail_values $time]
        dict lappend table v(inn) $tap
        set level [expr {!$below_level}]
        foreach {change next} $changes {
            if {$time >= $change + 0.5e-9} {
                set level $next
            } elseif {$time > $change - 0.5e-9} {
                set level [expr {(1 - $next) + (2 * $next - 1) * ($time - $change + 0.5e-9) / 1e-9}]
            }
        }
        dict lappend table v(low) [expr {1.8 * $level}]
    }
    return $table
}

# StrongARM: the ramp edges at 36.5 and 37.5 us see -1.5622 and -1.3122 mV, so a threshold of
# -1.449 mV changes LOW at 37.5 us and reads as -1.4372 mV
set figures [parameters::strongarm_figures [strongarm_case -0.001449 1 6e-9 4e-9] 1.8]
check_near "offset halfway between the deciding edges" [dict get $figures offset_mv] -1.4372 0.0005
check "LOW set below the tap" {[dict get $figures low_below] == 1}
check "LOW clear above the tap" {[dict get $figures low_above] == 0}
check_near "delay of the edge below the tap" [dict get $figures delay_below_ns] 6.0 0.01
check_near "delay of the edge above the tap" [dict get $figures delay_above_ns] 4.0 0.01
check_near "worst delay below the tap" [dict get $figures delay_ns] 6.0 0.01
set figures [parameters::strongarm_figures [strongarm_case 0.0042 0 3e-9 7e-9] 1.8]
check_near "positive offset" [dict get $figures offset_mv] 4.3128 0.0005
check "LOW clear below the tap when inverted" {[dict get $figures low_below] == 0}
check "LOW set above the tap when inverted" {[dict get $figures low_above] == 1}
check_near "worst delay above the tap" [dict get $figures delay_ns] 7.0 0.01
check_error "offset beyond the ramp fails" {parameters::strongarm_figures [strongarm_case 0.015 1 6e-9 4e-9] 1.8} \
    "StrongARM: LOW never changed during the ramp, so the offset lies beyond +9.9 mV"
check_error "offset below the ramp fails" {parameters::strongarm_figures [strongarm_case -0.015 1 6e-9 4e-9] 1.8} \
    "StrongARM: LOW was already clear*so the offset lies below -9.8 mV"
check_error "LOW stuck fails" {parameters::strongarm_figures [strongarm_case 0.030 1 6e-9 4e-9] 1.8} \
    "StrongARM: LOW is 1 on both sides of the tap"
puts "  StrongARM done"

# CPU time, templates and logs
check_near "children's user and system time" [parameters::cpu_seconds "0m0.010s 0m0.002s\n1m2.500s 0m0.500s"] 63.0 1e-9
check_error "no CPU time fails" {parameters::cpu_seconds "0m0.010s 0m0.002s"} "no CPU time*"
check "placeholders filled" {[parameters::fill_template "a @X@ b" {@X@ 1}] eq "a 1 b"}
check_error "placeholder left fails" {parameters::fill_template "a @X@ @Y@" {@X@ 1}} "template: no value for @Y@"
set log [scratch_file clean.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvmid = 1.5\n"]
parameters::check_log $log 27
check "clean log passes" 1
set log [scratch_file cold.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"]
check_error "analysis at another temperature fails" {parameters::check_log $log 0} \
    "*cold.log: an analysis ran at 27.000000 C, not 0 C"
set log [scratch_file stopped.log \
    "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\nERROR: (internal) timestep too small\n"]
check_error "simulator error fails" {parameters::check_log $log 0} "*stopped.log: ngspice reported*"
set log [scratch_file idle.log "Circuit: nothing\n"]
check_error "no analysis fails" {parameters::check_log $log 27} "*idle.log: no analysis ran"
check "figure name token" {[parameters::token 1.66] eq "1p66"}

# Parameter file records
set results [dict create corner slow comments {"at 3.0 V"} taps {4 {0.066 0.132 0.198 0.264 0.33}} \
    ron {{1.5 2.0} {1.9 2.5}} coil {{1.66 0.55 6.8}} trip {{1.566 3.9 31.6}} comparator {60.0 212.4} driver {1.9 4.1} \
    strongarm {-1.449 1 0 6.393}]
set lines [split [parameters::records $results] \n]
check "corner record" {"corner slow" in $lines}
check "tap record" {"tap 4 0.06600 0.13200 0.19800 0.26400 0.33000" in $lines}
check "ron records rising" {[lsearch $lines "ron 1.50 2.0000"] < [lsearch $lines "ron 1.90 2.5000"]}
check "coil residual record" {"coil_residual 1.66 0.55 6.80" in $lines}
check "rail trip record" {"rail_trip 1.5660 3.900 31.600" in $lines}
check "comparator record" {"comparator 60.0 212.4" in $lines}
check "driver record" {"driver 1.900 4.100" in $lines}
check "strongarm record" {"strongarm -1.449 1 0 6.393" in $lines}
check "comment kept" {"# at 3.0 V" in $lines}
