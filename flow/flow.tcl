# OpenROAD flow of rail_select

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read a whole report, refusing a missing one
proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack over the paths of an OpenSTA report_checks report, in its own units
proc flow::worst_slack {path} {
    set text [read_report $path]
    if {[regexp {No paths found} $text]} {
        error "$path holds no timed path"
    }

    set slacks {}
    set type ""
    set required ""
    set arrival ""
    set number {(-?[0-9]+\.[0-9]+)}
    foreach line [split $text \n] {
        if {[regexp {^Startpoint:} $line]} {
            set type ""
            set required ""
            set arrival ""
        } elseif {[regexp {^Path Type:\s+(\S+)} $line -> value]} {
            set type $value
        } elseif {[regexp "^\\s*$number\\s+data required time\\s*\$" $line -> value]} {
            set required $value
        } elseif {$arrival eq "" && [regexp "^\\s*$number\\s+data arrival time\\s*\$" $line -> value]} {
            set arrival $value
        } elseif {[regexp {slack} $line]} {
            if {![regexp "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack state]} {
                error "$path: cannot read the slack line '[string trim $line]'"
            }

            # Check the slack against its own path, so that a garbled report never passes
            if {$required eq "" || $arrival eq ""} {
                error "$path: a slack of $slack has no required and arrival times above it"
            }
            switch -- $type {
                max {set expected [expr {$required - $arrival}]}
                min {set expected [expr {$arrival - $required}]}
                default {error "$path: a slack of $slack has no path type max or min"}
            }
            if {abs($expected - $slack) > 0.0015} {
                error "$path: slack $slack does not match required $required and arrival $arrival"
            }
            if {abs($slack) >= 0.0005 && ($state eq "MET") != ($slack > 0)} {
                error "$path: slack $slack is marked $state"
            }
            lappend slacks $slack
            set type ""
        }
    }

    if {![llength $slacks]} {
        error "$path holds no slack"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Worst of the figures of several corners
proc flow::worst {values} {
    if {![llength $values]} {
        error "no corner was timed"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violations in the detailed router's report, checked against the last count in its log
proc flow::router_violations {report log} {
    set count 0
    set lines [split [string trim [read_report $report]] \n]
    for {set index 0} {$index < [llength $lines]} {incr index 3} {
        lassign [lrange $lines $index [expr {$index + 2}]] kind sources box
        if {![regexp {^violation type: \S} $kind] || ![regexp {^\s+srcs:} $sources]
                || ![regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $box]} {
            error "$report: cannot read the violation at line [expr {$index + 1}]"
        }
        incr count
    }

    set logged {}
    foreach line [split [read_report $log] \n] {
        if {[regexp {Number of violations = ([0-9]+)\.} $line -> value]} {
            set logged $value
        }
    }
    if {$logged eq ""} {
        error "$log gives no count of routing violations"
    }
    if {$logged != $count} {
        error "$report lists $count violations where $log counts $logged"
    }
    return $count
}

# Nets that break the antenna rule, from the last check in a log
proc flow::antenna_violations {log} {
    set count ""
    foreach line [split [read_report $log] \n] {
        if {[regexp {Found ([0-9]+) net violations\.} $line -> value]} {
            set count $value
        }
    }
    if {$count eq ""} {
        error "$log gives no count of antenna violations"
    }
    return $count
}

# Markers in a KLayout report database
proc flow::klayout_violations {report} {
    set text [read_report $report]
    if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>\s*$} $text -> items]} {
        error "$report is not a whole KLayout report database"
    }
    set count 0
    foreach {-> item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {[regexp {<multiplicity>([0-9]+)</multiplicity>} $item -> multiplicity]} {
            incr count $multiplicity
        } else {
            incr count
        }
    }
    if {[regexp -all {<item>} $items] != [regexp -all {</item>} $items]} {
        error "$report has an item cut short"
    }
    return $count
}

# Refuse a timing run whose constraints leave a path unchecked
proc flow::check_constraints {path} {
    set text [string trim [read_report $path]]
    if {$text ne ""} {
        error "constraints incomplete in $path:\n$text"
    }
}

# Worst setup and hold slacks over the corners' reports in a folder
proc flow::timing_figures {reports corners} {
    set setup {}
    set hold {}
    foreach corner $corners {
        check_constraints [file join $reports timing_checks_$corner.rpt]
        lappend setup [worst_slack [file join $reports timing_setup_$corner.rpt]]
        lappend hold [worst_slack [file join $reports timing_hold_$corner.rpt]]
        puts "flow: $corner setup slack [lindex $setup end] ns, hold slack [lindex $hold end] ns"
    }
    return [list [worst $setup] [worst $hold]]
}

# Run a command, keeping its output in a log
proc flow::run {label log args} {
    puts "flow: $label (log in $log)"
    flush stdout
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-15 end] \n]
        error "$label failed, see $log"
    }
}

# Run the flow and print its figures
proc flow::main {} {
    variable root

    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set, so the OpenROAD flow cannot be found"
    }

    # Work in the bench's own folder, or in build/flow by hand
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work]
    set base sky130hd/rail_select/base
    set reports [file join $work reports $base]
    set logs [file join $work logs $base]

    # Synthesise, place, route and check the layout
    run "synthesis to routed layout" [file join $work flow.log] {*}$make finish
    run "KLayout DRC" [file join $work drc.log] {*}$make drc

    # Time the routed design at each corner on its own
    set ::env(TIMING_SDC) [file join $root flow rail_select.sdc]
    foreach corner {slow fast} {
        set ::env(TIMING_CORNER) $corner
        run "timing at $corner" [file join $work timing_$corner.log] {*}$make run \
            RUN_SCRIPT=[file join $root flow timing.tcl] RUN_LOG_NAME_STEM=timing_$corner
    }
    lassign [timing_figures $reports {slow fast}] setup hold

    # Count violations from every check that the flow ran
    set router [router_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    set antenna [antenna_violations [file join $logs 5_2_route.log]]
    set klayout [klayout_violations [file join $reports 6_drc.lyrdb]]
    puts "flow: $router router, $antenna antenna and $klayout KLayout violations"

    puts "route_violations = [expr {$router + $antenna + $klayout}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

# Run the flow only when called as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
