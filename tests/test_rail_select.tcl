# Rail selection logic in Icarus

file mkdir [file join $root build tests]
set image [file join $root build tests rail_select_cases]
exec iverilog -g2012 -o $image [file join $root rtl rail_select.sv] [file join $root tests logic rail_select_cases.sv]
set output [exec vvp -n $image]
puts "  ran rail_select_cases in Icarus"

# Take each case from the bench's own lines
set summary 0
foreach line [split $output \n] {
    if {[regexp {^ok (.*)$} $line -> name]} {
        check "logic: $name" 1
    } elseif {[regexp {^FAIL ([^:]*)} $line -> name]} {
        check "logic: $name" 0
        puts "        $line"
    } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
        set summary 1
    }
}
check "logic bench ran to its end" {$summary}
