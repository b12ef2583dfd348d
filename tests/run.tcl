# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests lib.tcl]

# Cases listed as known misses stay in and do not fail the run
set known [file join $root tests known_misses.txt]
if {[file exists $known]} {
    set channel [open $known]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend test::known_misses [lindex $line 0]
        }
    }
    close $channel
}

# Run every test file
foreach path [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    puts "[file tail $path]"
    if {[catch {source $path} message]} {
        incr test::failed
        puts "  FAIL  [file tail $path] stopped: $message"
    }
}

if {[llength $test::misses]} {
    puts "listed misses: [join $test::misses {, }]"
}
puts "$test::passed passed, $test::failed failed"
exit [expr {$test::failed > 0}]
