# Flow report reading

source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

# Copy one case report per corner into a timing folder, under the names the flow writes
proc corner_folder {name slow fast {checks checks_clean.rpt}} {
    set folder [file join [pwd] build tests flow $name]
    file delete -force $folder
    file mkdir $folder
    foreach {corner pair} [list slow $slow fast $fast] {
        lassign $pair setup hold
        file copy [file join $::cases $setup] [file join $folder timing_setup_$corner.rpt]
        file copy [file join $::cases $hold] [file join $folder timing_hold_$corner.rpt]
        file copy [file join $::cases $checks] [file join $folder timing_checks_$corner.rpt]
    }
    return $folder
}

# Read known slacks
check_near "setup slack of the worst group" [flow::worst_slack [file join $cases setup_slow.rpt]] 3.684 0.0005
check_near "setup slack at fast" [flow::worst_slack [file join $cases setup_fast.rpt]] 4.813 0.0005
check_near "hold slack read as arrival minus required" [flow::worst_slack [file join $cases hold_fast.rpt]] 0.208 0.0005
check_near "negative hold slack keeps its sign" [flow::worst_slack [file join $cases hold_violated.rpt]] -0.052 0.0005
check_near "worst group found after a better one" [flow::worst_slack [file join $cases setup_worst_last.rpt]] 3.684 0.0005
puts "  known slacks done"

# Pick the worse corner in either order
set folder [corner_folder slow_setup_worse {setup_slow.rpt hold_slow.rpt} {setup_fast.rpt hold_fast.rpt}]
lassign [flow::timing_figures $folder {slow fast}] setup hold
check_near "setup worst at slow" $setup 3.684 0.0005
check_near "hold worst at fast" $hold 0.208 0.0005
set folder [corner_folder fast_setup_worse {setup_fast.rpt hold_fast.rpt} {setup_slow.rpt hold_slow.rpt}]
lassign [flow::timing_figures $folder {slow fast}] setup hold
check_near "setup worst at fast" $setup 3.684 0.0005
check_near "hold worst at slow" $hold 0.208 0.0005
check_near "worst of two corners, lower first" [flow::worst {-0.052 0.208}] -0.052 0.0005
check_near "worst of two corners, lower last" [flow::worst {0.208 -0.052}] -0.052 0.0005
puts "  corner order done"

# Refuse missing, empty and garbled timing reports
set missing [file join [pwd] build tests flow absent.rpt]
file delete $missing
check_error "missing report fails" {flow::worst_slack $missing} "*absent.rpt*missing*"
set empty [scratch_file empty.rpt ""]
check_error "empty report fails" {flow::worst_slack $empty} "*empty.rpt*no slack*"
check_error "report with no path fails" {flow::worst_slack [file join $cases no_paths.rpt]} "*no_paths.rpt*no timed path*"
check_error "garbled slack fails" {flow::worst_slack [file join $cases setup_garbled.rpt]} "*setup_garbled.rpt*slack line*"
check_error "slack twice its path fails" {flow::worst_slack [file join $cases setup_doubled.rpt]} "*setup_doubled.rpt*does not match*"
check_error "hold slack of swapped sign fails" {flow::worst_slack [file join $cases hold_sign_swapped.rpt]} "*hold_sign_swapped.rpt*does not match*"
check_error "report cut before its slack fails" {flow::worst_slack [file join $cases setup_truncated.rpt]} "*setup_truncated.rpt*no slack*"
check_error "no corner fails" {flow::worst {}} "*no corner*"
set folder [corner_folder incomplete {setup_slow.rpt hold_slow.rpt} {setup_fast.rpt hold_fast.rpt} checks_incomplete.rpt]
check_error "unconstrained endpoint fails" {flow::timing_figures $folder {slow fast}} "*constraints incomplete*unconstrained endpoint*"
set folder [corner_folder no_fast_hold {setup_slow.rpt hold_slow.rpt} {setup_fast.rpt hold_fast.rpt}]
file delete [file join $folder timing_hold_fast.rpt]
check_error "missing corner report fails" {flow::timing_figures $folder {slow fast}} "*timing_hold_fast.rpt*missing*"
puts "  bad timing reports done"

# Count routing, antenna and KLayout violations
check "router report of three" \
    {[flow::router_violations [file join $cases route_drc_three.rpt] [file join $cases route_three.log]] == 3}
check "empty router report of a clean route" \
    {[flow::router_violations [file join $cases route_drc_clean.rpt] [file join $cases route_clean.log]] == 0}
check "last antenna check counts" {[flow::antenna_violations [file join $cases route_three.log]] == 2}
check "clean antenna check" {[flow::antenna_violations [file join $cases route_clean.log]] == 0}
check "KLayout report of two" {[flow::klayout_violations [file join $cases klayout_two.lyrdb]] == 2}
check "clean KLayout report" {[flow::klayout_violations [file join $cases klayout_clean.lyrdb]] == 0}
puts "  violation counts done"

# Refuse missing, garbled and inconsistent violation reports
check_error "router report missing fails" \
    {flow::router_violations $missing [file join $cases route_clean.log]} "*absent.rpt*missing*"
check_error "router report garbled fails" \
    {flow::router_violations [file join $cases route_drc_garbled.rpt] [file join $cases route_three.log]} \
    "*route_drc_garbled.rpt*line 7*"
check_error "empty router report against a count of three fails" \
    {flow::router_violations [file join $cases route_drc_clean.rpt] [file join $cases route_three.log]} \
    "*lists 0 violations*counts 3*"
check_error "router log with no final count fails" \
    {flow::router_violations [file join $cases route_drc_clean.rpt] [file join $cases route_stopped.log]} \
    "*route_stopped.log*no count of routing violations*"
check_error "antenna count missing fails" \
    {flow::antenna_violations [file join $cases route_stopped.log]} "*route_stopped.log*no count of antenna*"
check_error "KLayout report cut short fails" \
    {flow::klayout_violations [file join $cases klayout_truncated.lyrdb]} "*klayout_truncated.lyrdb*not a whole*"
check_error "KLayout report missing fails" {flow::klayout_violations $missing} "*absent.rpt*missing*"
puts "  bad violation reports done"
