# Model against transistors in the regulation run

set root [pwd]
source [file join $root model model.tcl]
source [file join $root model parameters.tcl]

# Fail the bench with a message on stderr
proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# Regulation run: 12 coil cycles, means over the last five
set cycles 12
set first_mean_cycle 8
set step_ns 1

# Read a deck with the project's files written in, as signoff runs a deck
proc deck_lines {path {top 1}} {
    global root
    set channel [open $path]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set lines {}
    set first 1
    foreach line [split $text \n] {
        if {$top && $first} {
            set first 0
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set other [file normalize [file join [file dirname $path] $name]]
            if {![file exists $other]} {
                fail "$path includes $name, which is not there"
            }
            lappend lines {*}[deck_lines $other 0]
        } elseif {[string tolower [string trim $line]] ne ".end"} {
            lappend lines $line
        }
    }
    return $lines
}

# Write the transistor regulation deck under this corner's header and cells. ngspice lowers
# the case of a path in sim_args, so the logic's image is linked into the run folder.
proc write_regulation_deck {deck} {
    global env root folder
    set image [file join $root build logic rail_select_cosim.vvp]
    if {![file exists $image]} {
        fail "no $image; run make logic first"
    }
    set link [file join $folder cosim.vvp]
    file delete $link
    file link -symbolic $link $image
    set body [join [deck_lines [file join $root benches regulate.sp]] \n]
    set body [regsub -all {sim_args=\["[^"]*rail_select_cosim\.vvp"\]} $body {sim_args=["./cosim.vvp"]}]
    set channel [open $deck w]
    puts $channel "* Regulation run for the model's agreement"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include cells.spice"
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# Run ngspice in the run folder and fail on any error in its log
proc simulate {deck log temperature} {
    global folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' >'$log' 2>&1"} message]
    if {[catch {parameters::check_log $log $temperature} problem]} {
        fail $problem
    }
    if {$status} {
        fail "ngspice failed on $deck: $message; see $log"
    }
}

# Take the parameters from the block runs at this corner
puts "agreement $env(SIGNOFF_CORNER): block runs for the model's parameters"
if {[catch {
    set parameters [model::take_parameters $folder 0]

    # Run the model from the regulation start
    puts "agreement $env(SIGNOFF_CORNER): model, $cycles coil cycles from 30 mV below the taps"
    set image [model::compile $folder benches/model_run.sv]
    set rows [model::run $folder $image $parameters [file join $folder regulation.txt] $cycles below_taps $step_ns]
    set model_means [records::rail_means_mv $rows $first_mean_cycle $cycles]
} message]} {
    fail $message
}

# Run the same case on transistors
puts "agreement $env(SIGNOFF_CORNER): transistors, the regulation deck"
set deck [file join $folder run.sp]
set log [file join $folder run.log]
write_regulation_deck $deck
simulate $deck $log $env(SIGNOFF_TEMP)
set names {}
for {set rail 1} {$rail <= 5} {incr rail} {
    lappend names rail_mean${rail}_mv
}
if {[catch {parameters::read_measures $log $names} measures]} {
    fail $measures
}
set transistor_means [lmap name $names {dict get $measures $name}]

# Compare the rail means
for {set rail 1} {$rail <= 5} {incr rail} {
    puts [format "model_mean%d_mv = %.3f" $rail [lindex $model_means [expr {$rail - 1}]]]
    puts [format "transistor_mean%d_mv = %.3f" $rail [lindex $transistor_means [expr {$rail - 1}]]]
}
puts [format "rail_mean_error_mv = %.3f" [records::largest_difference $model_means $transistor_means]]
