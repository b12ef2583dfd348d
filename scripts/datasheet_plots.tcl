# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv runs output
set corners {tt slow fast}

# Stop with a message
proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# Read the tap table of one corner's parameter file
proc tap_table {path} {
    if {![file exists $path]} {
        fail "no parameter file $path; run signoff run signoff/rectifier.toml first"
    }
    set channel [open $path]
    set taps [dict create]
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "tap"} {
            dict set taps [lindex $line 1] [lrange $line 2 6]
        }
    }
    close $channel
    if {[dict size $taps] != 8} {
        fail "$path does not hold eight tap records"
    }
    return $taps
}

# Run gnuplot on a script
proc plot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed: $message"
    }
}

# Plot the model's rise from VMID at typical
set rise [file join $runs model tt rise.txt]
if {[catch {records::read_file $rise} rows]} {
    fail $rows
}
set data [file join $output rise.dat]
set channel [open $data w]
foreach row $rows {
    puts $channel [join [list [lindex $row 0] {*}[lrange $row 11 15]]]
}
close $channel
set taps [dict get [tap_table [file join $runs model tt parameters.txt]] 4]
puts "datasheet_plots: rise from [llength $rows] cycles of $rise"
set colours {#1b9e77 #d95f02 #7570b3 #e7298a #66a61e}
set lines {}
for {set rail 1} {$rail <= 5} {incr rail} {
    set colour [lindex $colours [expr {$rail - 1}]]
    lappend lines "'$data' using 1:[expr {$rail + 1}] with lines lw 2 lc rgb '$colour' title 'RAIL$rail'"
    lappend lines "[expr {1000 * [lindex $taps [expr {$rail - 1}]]}] with lines dt 2 lc rgb 'gray50' notitle"
}
plot [subst {
set terminal pngcairo size 800,480 font 'sans,11'
set output '[file join $output rise.png]'
set xlabel 'coil cycle'
set ylabel 'rail mean above VMID (mV)'
set key bottom right
set grid
set xrange \[0:60\]
plot [join $lines ", "]
}]
file delete $data

# Plot the step against the trim code at each corner
set data [file join $output trim.dat]
set channel [open $data w]
for {set code 0} {$code < 8} {incr code} {
    set row [list $code]
    foreach corner $corners {
        set taps [dict get [tap_table [file join $runs model $corner parameters.txt]] $code]
        lappend row [expr {1000 * [lindex $taps 4] / 5.0}]
    }
    puts $channel [join $row]
}
close $channel
puts "datasheet_plots: trim table from the parameter files of $corners"
plot [subst {
set terminal pngcairo size 800,480 font 'sans,11'
set output '[file join $output trim.png]'
set xlabel 'TRIM\[2:0\] code'
set ylabel 'step, TAP5 / 5 (mV)'
set key top left
set grid
set xrange \[-0.2:7.2\]
plot '$data' using 1:2 with linespoints lw 2 title 'tt', '$data' using 1:3 with linespoints lw 2 title 'slow', \\
     '$data' using 1:4 with linespoints lw 2 title 'fast', 66 with lines dt 2 lc rgb 'gray50' title '66 mV'
}]
file delete $data

# Plot the rails against their taps over the regulation run, a panel a corner
set panels {}
foreach corner $corners {
    set path [file join $runs regulate $corner rails_minus_taps.txt]
    if {![file exists $path]} {
        fail "no $path; run signoff run signoff/rectifier.toml first"
    }
    set data [file join $output regulate_$corner.dat]
    set input [open $path]
    set channel [open $data w]
    set count 0
    foreach line [lrange [split [read $input] \n] 1 end] {
        if {[llength $line] == 6} {
            puts $channel [join [list [expr {1e6 * [lindex $line 0]}] {*}[lrange $line 1 5]]]
            incr count
        }
    }
    close $input
    close $channel
    if {$count < 100} {
        fail "$path holds $count points"
    }
    set lines {}
    for {set rail 1} {$rail <= 5} {incr rail} {
        set colour [lindex $colours [expr {$rail - 1}]]
        lappend lines "'$data' using 1:[expr {$rail + 1}] with lines lw 1.5 lc rgb '$colour' title 'RAIL$rail'"
    }
    lappend lines "-60 with lines dt 2 lc rgb 'gray50' notitle" "100 with lines dt 2 lc rgb 'gray50' notitle"
    lappend panels "set title '$corner'\nplot [join $lines {, }]"
    puts "datasheet_plots: regulation at $corner from $count points of $path"
}
plot [subst {
set terminal pngcairo size 800,900 font 'sans,11'
set output '[file join $output regulate.png]'
set multiplot layout 3,1
set xlabel 'time (us)'
set ylabel 'rail minus tap (mV)'
set key outside right
set grid
set xrange \[0:96\]
set yrange \[-70:110\]
[join $panels \n]
unset multiplot
}]
foreach corner $corners {
    file delete [file join $output regulate_$corner.dat]
}

# Plot the turn-on error against the rail at each corner
set data [file join $output turnon.dat]
set channel [open $data w]
for {set rail 1} {$rail <= 5} {incr rail} {
    set row [list $rail]
    foreach corner $corners {
        set log [file join $runs turnon $corner run.log]
        if {![file exists $log]} {
            fail "no $log; run signoff run signoff/rectifier.toml first"
        }
        set input [open $log]
        set text [read $input]
        close $input
        if {![regexp -line "^rail_error${rail}_mv = (\\S+)" $text -> error]} {
            fail "$log has no rail_error${rail}_mv"
        }
        lappend row $error
    }
    puts $channel [join $row]
}
close $channel
puts "datasheet_plots: turn-on error from the turnon logs of $corners"
plot [subst {
set terminal pngcairo size 800,480 font 'sans,11'
set output '[file join $output turnon.png]'
set xlabel 'rail'
set ylabel 'COIL minus RAIL at switch turn-on (mV)'
set key top left
set grid
set xrange \[0.8:5.2\]
set yrange \[-45:45\]
set xtics 1
plot '$data' using 1:2 with linespoints lw 2 title 'tt', '$data' using 1:3 with linespoints lw 2 title 'slow', \\
     '$data' using 1:4 with linespoints lw 2 title 'fast', 40 with lines dt 2 lc rgb 'gray50' title 'limit', \\
     -40 with lines dt 2 lc rgb 'gray50' notitle
}]
file delete $data
puts "datasheet_plots: wrote rise.png, trim.png, regulate.png and turnon.png in $output"
