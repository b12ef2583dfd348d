# Rectifier model at one corner

set root [pwd]
source [file join $root model model.tcl]

# Fail the bench with a message on stderr
proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_NETLIST SIGNOFF_HEADER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# Rise from VMID, with the window of the regulation rows
set rise_run 120
set efficiency_cycles 20
set window_low_mv -60
set window_high_mv 100
set step_ns 4

# Take the parameters from the block runs at this corner
puts "model $env(SIGNOFF_CORNER): block runs for the parameters"
if {[catch {
    set parameters [model::take_parameters $folder]

    # Run the rise from VMID
    puts "model $env(SIGNOFF_CORNER): $rise_run coil cycles from VMID at a $step_ns ns step"
    set image [model::compile $folder benches/model_run.sv]
    set rows [model::run $folder $image $parameters [file join $folder rise.txt] $rise_run vmid $step_ns]
    set settled [records::rise_cycles $rows $window_low_mv $window_high_mv]
} message]} {
    fail $message
}

# Print the rise, and the efficiency where energy left the coil. With none there is no
# efficiency to give, so its row gets no value and fails.
if {$settled eq ""} {
    puts "model: the rails were not all inside their windows at the end of the $rise_run-cycle run,\
          so rise_cycles is given as [expr {$rise_run + 1}]"
    set settled [expr {$rise_run + 1}]
}
puts "rise_cycles = $settled"
set first [expr {$rise_run - $efficiency_cycles + 1}]
if {[catch {records::efficiency_pct $rows $first $rise_run} efficiency]} {
    if {![string match "*no energy left the coil*" $efficiency]} {
        fail $efficiency
    }
    puts "model: $efficiency, so efficiency_pct is not given"
} else {
    puts [format "efficiency_pct = %.2f" $efficiency]
}
