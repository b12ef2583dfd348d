# Logic bench and reset test

namespace eval logic_bench {
    variable parameters tests/cases/design_target_parameters.txt
}

# Read one integer figure printed once as "name = N" in a log
proc logic_bench::read_figure {path name} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] == 0} {
        error "$path prints no $name"
    }
    if {[llength $lines] > 1} {
        error "$path prints $name [llength $lines] times"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
        error "$path prints a garbled $name: [lindex $lines 0]"
    }
    return [scan $value %d]
}

# Add up one figure over several logs
proc logic_bench::total_figure {paths name} {
    if {[llength $paths] == 0} {
        error "no logs to read $name from"
    }
    set total 0
    foreach path $paths {
        incr total [read_figure $path $name]
    }
    return $total
}

# Compile and run one bench, keeping its log in the run folder
proc logic_bench::simulate {folder label sources defines plusargs} {
    set image [file join $folder $label.vvp]
    set log [file join $folder $label.log]
    puts "compiling $label"
    if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1} message]} {
        error "$label does not compile:\n$message"
    }
    puts "running $label"
    set code [catch {exec vvp -n $image {*}$plusargs >& $log} message]
    if {$code} {
        error "$label stopped (see $log): $message"
    }
    return $log
}

# Show a bench's own failure lines
proc logic_bench::show_failures {log} {
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[string match FAIL* $line]} {
            puts "  $line"
        }
    }
    close $channel
}

proc logic_bench::main {arguments} {
    variable parameters
    global env

    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set rtl rtl/rail_select.sv
    set gates build/logic/rail_select.v
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

    # Run the bench around the model, which lists its own sources and rtl/rail_select.sv in order
    set model_list model/sources.f
    if {![file exists $model_list]} {
        error "no $model_list to compile the model from"
    }
    set bench [simulate $folder rail_select_bench [list benches/logic/rail_select_bench.sv -f $model_list] {} \
        [concat +parameters=$parameters $arguments]]
    show_failures $bench

    # Run the reset test on the source and on the synthesised netlist
    if {![file exists $gates]} {
        error "no gate netlist $gates (make logic)"
    }
    set resets [list [simulate $folder reset_test_rtl [list benches/logic/reset_test.sv $rtl] {} {}]]
    lappend resets [simulate $folder reset_test_gates \
        [list benches/logic/reset_test.sv [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] $gates] \
        {-DFUNCTIONAL -DUNIT_DELAY=#1} {}]
    foreach log $resets {
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[string match "  order *" $line]} {
                puts "  [file rootname [file tail $log]]: [string trim $line]"
            }
        }
        close $channel
    }

    # Pass the figures on
    set failures [read_figure $bench failures]
    set cycles [read_figure $bench checked_cycles]
    set unknowns [total_figure $resets unknown_outputs]
    puts "failures = $failures"
    puts "checked_cycles = $cycles"
    puts "unknown_outputs = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
