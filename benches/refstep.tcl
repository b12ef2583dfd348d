# Reference step after trim

set root [pwd]
source [file join $root scripts refstep_figure.tcl]

# Fail the bench with a message on stderr
proc fail {message} {
    puts stderr "refstep: $message"
    exit 1
}

# Require signoff's environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set levels [file normalize [file join $root spice reference.spice]]

# Require both cells of the reference in signoff's netlist
set channel [open $env(SIGNOFF_NETLIST)]
set cells [read $channel]
close $channel
foreach cell {vt_reference tap_string} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $cells]} {
        fail "$env(SIGNOFF_NETLIST) has no $cell: list both vt_reference and tap_string in the bench's cell"
    }
}

# Tie the trim pins for one code
proc trim_pins {code supply} {
    set pins {}
    foreach bit {0 1 2} {
        lappend pins [expr {($code >> $bit) & 1 ? $supply : 0}]
    }
    return [join $pins]
}

# Write a deck that powers up one reference for each code and prints its taps
proc write_deck {path title temperature supply codes} {
    global env levels
    set lines [list "* $title" ".include \"$env(SIGNOFF_HEADER)\""]
    if {$temperature ne ""} {
        lappend lines ".temp $temperature"
    }
    lappend lines ".include \"$env(SIGNOFF_NETLIST)\"" ".include \"$levels\"" ""
    lappend lines "vdda vdda 0 pwl(0 0 10u $supply)" "vmid vmid 0 1.5"

    set saved {v(vmid) i(vdda)}
    set measures {}
    foreach {code suffix} $codes {
        set taps {}
        for {set k 1} {$k <= 5} {incr k} {
            lappend taps tap$k$suffix
            lappend saved v(tap$k$suffix)
            lappend measures "meas tran tap$k$suffix find v(tap$k$suffix) at=55u"
        }
        lappend lines "xref$suffix vdda 0 vmid [trim_pins $code vdda] [join $taps] reference"
        lappend measures "meas tran vmid$suffix find v(vmid) at=55u"
    }

    lappend lines "" ".control" "save [join $saved]" "tran 50n 60u" {*}$measures
    lappend lines "meas tran supply avg i(vdda) from=50u to=60u" "let supply_ua = -1e6*supply/[expr {[llength $codes] / 2}]"
    lappend lines "print supply_ua" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run ngspice on a deck and check that it ran cleanly at the intended temperature
proc simulate {deck log temperature} {
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        fail "ngspice failed on $deck: $message; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M.*$} {(?n)^.*Timestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            fail "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $text -> used] || abs($used - $temperature) > 0.01} {
        fail "$log: the simulation did not run at $temperature C"
    }
}

# Search the trim code at 27 C and 3.3 V on this corner's process and passives
puts "refstep $env(SIGNOFF_CORNER): trim search at 27 C and 3.3 V"
set codes {}
for {set code 0} {$code < 8} {incr code} {
    lappend codes $code _c$code
}
set deck [file join $folder search.sp]
set log [file join $folder search.log]
write_deck $deck "Trim search" 27 3.3 $codes
simulate $deck $log 27
set errors [dict create]
foreach {code suffix} $codes {
    if {[catch {refstep::step_error_pct $log $suffix} error]} {
        fail $error
    }
    dict set errors $code $error
    puts [format "  code %d: worst step error %+.2f %%" $code $error]
}
set best [refstep::best_code $errors]
puts "  chosen code $best"

# Simulate the chosen code at the corner's own temperature and supply
puts "refstep $env(SIGNOFF_CORNER): code $best at $env(SIGNOFF_TEMP) C and $env(SIGNOFF_VDD) V"
set deck [file join $folder corner.sp]
set log [file join $folder corner.log]
write_deck $deck "Trimmed reference at the corner" "" $env(SIGNOFF_VDD) [list $best ""]
simulate $deck $log $env(SIGNOFF_TEMP)
if {[catch {refstep::step_error_pct $log} error]} {
    fail $error
}
if {[catch {refstep::read_values $log supply_ua supply_ua} supply]} {
    fail $supply
}

puts "trim_code = $best"
puts [format "search_error_pct = %.4f" [dict get $errors $best]]
puts [format "step_error_pct = %.4f" $error]
puts [format "supply_ua = %.4f" [dict get $supply supply_ua]]
