# Rail selection logic in Icarus

set stdcells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set gates [file join $root build logic rail_select.v]
file mkdir [file join $root build tests]

# Run the cases on a netlist and take each case from the bench's own lines
proc run_cases {label sources defines} {
    global root
    set image [file join $root build tests rail_select_$label]
    exec iverilog -g2012 {*}$defines -o $image {*}$sources [file join $root tests logic rail_select_cases.sv]
    set output [exec vvp -n $image]
    puts "  ran rail_select_cases on the $label netlist"
    set summary 0
    foreach line [split $output \n] {
        if {[regexp {^ok (.*)$} $line -> name]} {
            check "$label: $name" 1
        } elseif {[regexp {^FAIL ([^:]*)} $line -> name]} {
            check "$label: $name" 0
            puts "        $line"
        } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
            set summary 1
        }
    }
    check "$label: bench ran to its end" {$summary}
}

run_cases rtl [list [file join $root rtl rail_select.sv]] {}

# Check the synthesised netlist with the kit's functional cell models
if {![file exists $gates]} {
    check "gate netlist exists (make logic)" 0
} else {
    run_cases gates [list [file join $stdcells primitives.v] [file join $stdcells sky130_fd_sc_hd.v] $gates] \
        {-DFUNCTIONAL -DUNIT_DELAY=#1}
}
