# Gate netlist converter

source [file join $root scripts gates_to_spice.tcl]
set cases [file join $root tests cases gates]
set library [file join $cases cells.spice]

# Check pin order, bus names and supplies
set text [gates::convert [file join $cases pair.json] $library pair]
puts "  converted pair.json"
check "ports in order with bus bits" {[string first ".subckt pair a0 a1 y VDDL VSS" $text] >= 0}
check "nand pins in library order" {[regexp {xg1 a1 a0 VSS VSS VDDL VDDL n5 sky130_fd_sc_hd__nand2_1} $text]}
check "inverter drives the output" {[regexp {xg2 n5 VSS VSS VDDL VDDL y sky130_fd_sc_hd__inv_1} $text]}
check "one line per cell" {[llength [regexp -all -inline -line {^xg} $text]] == 2}

# Refuse bad input
check_error "missing netlist fails" {gates::convert [file join $cases absent.json] $library pair} "*no file*absent.json"
check_error "empty library fails" {gates::convert [file join $cases pair.json] [scratch_file empty.spice ""] pair} "*cell library*empty"
check_error "garbled netlist fails" {gates::convert [file join $cases garbled.json] $library pair} "*garbled.json is not valid JSON"
check_error "unknown cell fails" {gates::convert [file join $cases unknown_cell.json] $library pair} "*xor3_4*not in*"
check_error "missing module fails" {gates::convert [file join $cases pair.json] $library other} "*no module other"

# Check that every kit cell of the logic is simulated from its extracted layout
set netlist [file join $root build logic rail_select.spice]
if {![file exists $netlist]} {
    check "gate netlist exists (make logic)" 0
} else {
    set channel [open $netlist]
    set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $channel]]]
    close $channel
    set channel [open [file join $root signoff rectifier.toml]]
    set config [read $channel]
    close $channel
    set missing {}
    foreach cell $used {
        if {![regexp "name = \"$cell\"\\s*\\nschematic = \"\"\\s*\\nparasitics = \"c\"" $config]} {
            lappend missing $cell
        }
    }
    check "extracted entry for each of [llength $used] logic cells" {[llength $missing] == 0 && [llength $used] > 0}
    if {[llength $missing]} {
        puts "        no extracted entry in signoff/rectifier.toml for: $missing"
    }
}
