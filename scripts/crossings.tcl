# Crossing corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
set only [lrange $argv 1 end]

# Names after the job count pick benches, crossings, or both
proc picked {name bench} {
    global only crossings
    set named_crossings [lmap word $only {expr {[dict exists $crossings $word] ? $word : [continue]}}]
    set named_benches [lmap word $only {expr {[dict exists $crossings $word] ? [continue] : $word}}]
    if {[llength $named_crossings] && $name ni $named_crossings} {
        return 0
    }
    return [expr {![llength $named_benches] || $bench in $named_benches}]
}
set output doc/crossings.md
set work build/crossings

# Crossings that the specification's ranges allow, beyond the three signed-off corners
set crossings {
    slow_hot      {process ss vdd 3.0 temp 70 res "" vlogic 1.62 about "ss, 3.0 V, 70 C"}
    fast_cold     {process ff vdd 3.6 temp 0  res "" vlogic 1.98 about "ff, 3.6 V, 0 C"}
    fast_hot_low  {process ff vdd 3.0 temp 70 res "" vlogic 1.62 about "ff, 3.0 V, 70 C"}
    slow_passive  {process ss vdd 3.0 temp 0  res low vlogic 1.62 about "ss, 3.0 V, 0 C, resistors and capacitors low"}
    fast_passive  {process ff vdd 3.6 temp 70 res high vlogic 1.98 about "ff, 3.6 V, 70 C, resistors and capacitors high"}
    sf            {process sf vdd 3.3 temp 27 res "" vlogic 1.8 about "sf, 3.3 V, 27 C"}
    fs            {process fs vdd 3.3 temp 27 res "" vlogic 1.8 about "fs, 3.3 V, 27 C"}
    shifter_high  {process sf vdd 3.6 temp 0  res "" vlogic 1.62 about "sf, VDDA 3.6 V, VDDL 1.62 V, 0 C"}
    shifter_low   {process fs vdd 3.0 temp 70 res "" vlogic 1.98 about "fs, VDDA 3.0 V, VDDL 1.98 V, 70 C"}
}

# Shortest bench of each block, the comparators' benches for the skewed corners, and the
# benches of the level shifters for the supply crossings
set block_benches {refstep stability startup offset cmsweep railtrip turnon safety powerup}
set skew_benches {offset cmsweep railtrip turnon}
set shifter_benches {turnon safety powerup}
proc benches_of {name} {
    global block_benches skew_benches shifter_benches
    if {$name in {sf fs}} {
        return $skew_benches
    }
    if {[string match shifter_* $name]} {
        return $shifter_benches
    }
    return $block_benches
}

# Slope comparator under mismatch at both passives crossings, which a sign-off run does not
# sample
set sampled {
    slow_passive {config signoff/slope_comparator.toml bench cmsweep samples 30}
    fast_passive {config signoff/slope_comparator.toml bench cmsweep samples 30}
}

# Write one configuration a crossing, so that each has its own run folders
file mkdir $work
set channel [open signoff/rectifier.toml]
set base [read $channel]
close $channel
set runs {}
foreach {name corner} $crossings {
    set config [file join $work $name.toml]
    set text [regsub -line {^include = .*$} $base "&\nname = \"cross_$name\""]
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"[dict get $corner process]\"\n"
    append text "vdd = [dict get $corner vdd]\ntemp = [dict get $corner temp]\n"
    if {[dict get $corner res] ne ""} {
        append text "res = \"[dict get $corner res]\"\ncap = \"[dict get $corner res]\"\n"
    }
    append text "params = {vlogic = [dict get $corner vlogic]}\n"
    set channel [open $config w]
    puts -nonewline $channel $text
    close $channel
    foreach bench [benches_of $name] {
        if {[picked $name $bench]} {
            lappend runs [list $name $bench $config {}]
        }
    }
}
foreach {name run} $sampled {
    if {[picked $name mismatch]} {
        lappend runs [list $name [dict get $run bench] [dict get $run config] \
            [list --samples [dict get $run samples] --out build/signoff/cross_mismatch_$name]]
    }
}

# A job count of 0 only writes the document from the tables of the last runs
if {$jobs == 0} {
    set runs {}
} elseif {![llength $runs]} {
    puts stderr "crossings.tcl: no bench of [join $only {, }] is run at any crossing"
    exit 1
}

# Run the benches, a few at a time. Benches named after the job count are run again alone, and
# the others keep the tables of their last run.
set pending $runs
set running 0
set failures 0
proc start_next {} {
    global pending running work
    if {![llength $pending]} {
        return
    }
    set pending [lassign $pending run]
    lassign $run name bench config options
    set suffix [expr {[llength $options] ? ".mismatch" : ""}]
    set log [open [file join $work $name.$bench$suffix.log] w]
    set pipe [open [list | signoff sim $config $bench --corner $name -j 1 {*}$options 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $pipe $log $name $bench]
    incr running
    puts "started $bench at $name"
}
proc finish {pipe log name bench} {
    global running failures done
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $log
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        incr failures
        puts "failed  $bench at $name"
    } else {
        puts "done    $bench at $name"
    }
    incr running -1
    start_next
    if {$running == 0} {
        set done 1
    }
}
for {set slot 0} {$slot < $jobs} {incr slot} {
    start_next
}
if {[llength $runs]} {
    vwait done
}

# Collect the table that signoff left for each run
set document "# Crossing corners\n\n"
append document "This file is generated by `make crossings` (scripts/crossings.tcl). Rerun the target rather than edit it.\n"
append document "Each block's shortest bench of `signoff/rectifier.toml` was run with `signoff sim` at each\n"
append document "crossing below, on the view that the configuration simulates: the power stage and its drawn\n"
append document "leaves (both comparators, the drivers, switches and muxes) from their extracted layouts, the\n"
append document "reference, tap string, StrongARMs and level shifters from their schematics, which is why signoff\n"
append document "says \"on the schematic\" for a bench that holds both. The rows and their status are signoff's own\n"
append document "table for the last run of each bench. A bench that did not finish is listed as such.\n\n"
# Turn the rows of one run's table into lines of the document, first column given
proc table_lines {table first log} {
    set lines ""
    if {[file exists $table]} {
        set channel [open $table]
        foreach line [lrange [split [read $channel] \n] 2 end] {
            set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
            if {[llength $cells] >= 8} {
                lassign $cells row limit worst unit where least greatest status
                append lines "| $first | $row | $limit | $worst | $unit | $status |\n"
            }
        }
        close $channel
    }
    if {$lines eq ""} {
        set lines "| $first | | | | | no table: see $log |\n"
    }
    return $lines
}

foreach {name corner} $crossings {
    append document "## [string map {_ " "} $name] ([dict get $corner about])\n\n"
    append document "| Bench | Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|---|\n"
    foreach bench [benches_of $name] {
        append document [table_lines [file join build signoff cross_$name.sim.$bench spec table.md] \
            $bench build/crossings/$name.$bench.log]
    }
    append document "\n"
}
append document "## Slope comparator under mismatch\n\n"
append document "The residual timing of `signoff/slope_comparator.toml` (extracted) with 30 fixed-seed mismatch\n"
append document "samples at each passives crossing, from `signoff sim signoff/slope_comparator.toml cmsweep\n"
append document "--corner CORNER --samples 30`.\n\n"
append document "| Crossing | Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|---|\n"
foreach {name run} $sampled {
    append document [table_lines [file join build signoff cross_mismatch_$name spec table.md] \
        [string map {_ " "} $name] build/crossings/$name.cmsweep.mismatch.log]
}
append document "\n"
set channel [open $output w]
puts -nonewline $channel $document
close $channel
puts "wrote $output, $failures runs failed"
