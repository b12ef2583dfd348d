# Regulation of the whole macro on transistors, and the model's agreement from the same run
#
# One transistor run of benches/regulate.sp (12 coil cycles, rails 30 mV below their taps)
# gives every regulation figure that the deck prints. The model runs the same case on
# parameters from this corner's block runs, and rail_mean_error_mv is the largest difference
# of a rail's mean over the last five cycles between the two.

set root [pwd]
source [file join $root model model.tcl]
source [file join $root model parameters.tcl]

# Fail the bench with a message on stderr
proc fail {message} {
    puts stderr "regulate: $message"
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

# A SPICE number with its scale suffix, as a plain number
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} \
            [string trim $text] -> number suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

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

# The parameters of this run's header, as a list of names and values: the corner's supplies
# and parameters, and any that the run sets (signoff sim --at)
proc header_parameters {} {
    global env
    set channel [open $env(SIGNOFF_HEADER)]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [regexp -all -inline -line -nocase {^\s*\.param\s.*$} $text] {
        foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $line] {
            lappend pairs [string tolower $name] $value
        }
    }
    return $pairs
}

# The names that a deck's own .param lines define
proc deck_parameters {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} $rest] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Write the transistor regulation deck under this corner's header and cells. A parameter that
# both the header and the deck define (the coil's EMF or the time step, set by signoff sim
# --at) takes the header's value, because it is given again after the deck and the last .param
# wins, as with a plain deck in signoff. ngspice lowers the case of a path in sim_args, so the
# logic's image is linked into the run folder.
proc write_regulation_deck {deck} {
    global env root folder
    set image [file join $root build logic rail_select_cosim.vvp]
    if {![file exists $image]} {
        fail "no $image; run make logic first"
    }
    set link [file join $folder cosim.vvp]
    file delete $link
    file link -symbolic $link $image
    set lines [deck_lines [file join $root benches regulate.sp]]
    set body [join $lines \n]
    set body [regsub -all {sim_args=\["[^"]*rail_select_cosim\.vvp"\]} $body {sim_args=["./cosim.vvp"]}]
    set own [deck_parameters $lines]
    set channel [open $deck w]
    puts $channel "* Regulation run at $env(SIGNOFF_CORNER)"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include cells.spice"
    puts $channel $body
    set again 0
    foreach {name value} [header_parameters] {
        if {$name in $own} {
            puts $channel ".param $name=$value"
            set again 1
        }
    }
    if {$again} {
        # ngspice can lose one of the last parameters defined twice where it stands without
        # braces, so spare ones come last
        set spares {}
        for {set index 0} {$index < 100} {incr index} {
            lappend spares regulate_spare$index=0
        }
        puts $channel ".param [join $spares]"
    }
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

# The lines 'name = number' of a log, as ngspice's measures and the deck's echoes print them
proc figure_lines {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    return [regexp -all -inline -line "^\[ \t\]*\[A-Za-z_\]\\w*\[ \t\]*=\[ \t\]*$number\(?:\[ \t\].*)?$" $text]
}

# The coil of this run: the model's own unless the header sets the EMF
set emf_text ""
foreach {name value} [header_parameters] {
    if {$name eq "emf_peak"} {
        set emf_text $value
    }
}
set emf_peak_v {}
if {$emf_text ne ""} {
    if {[catch {spice_number $emf_text} emf_peak_v]} {
        fail "the header's emf_peak: $emf_peak_v"
    }
}

# Take the parameters from the block runs at this corner
puts "regulate $env(SIGNOFF_CORNER): block runs for the model's parameters"
if {[catch {
    set parameters [model::take_parameters $folder 0]

    # Run the model from the regulation start
    puts "regulate $env(SIGNOFF_CORNER): model, $cycles coil cycles from 30 mV below the taps"
    set image [model::compile $folder benches/model_run.sv]
    set rows [model::run $folder $image $parameters [file join $folder regulation.txt] \
        $cycles below_taps $step_ns $emf_peak_v]
    set model_means [records::rail_means_mv $rows $first_mean_cycle $cycles]
} message]} {
    fail $message
}

# Run the same case on transistors
puts "regulate $env(SIGNOFF_CORNER): transistors, the regulation deck"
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

# Every figure of the transistor run
puts [join [figure_lines $log] \n]

# Compare the rail means
for {set rail 1} {$rail <= 5} {incr rail} {
    puts [format "model_mean%d_mv = %.3f" $rail [lindex $model_means [expr {$rail - 1}]]]
    puts [format "transistor_mean%d_mv = %.3f" $rail [lindex $transistor_means [expr {$rail - 1}]]]
}
puts [format "rail_mean_error_mv = %.3f" [records::largest_difference $model_means $transistor_means]]
