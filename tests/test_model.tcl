# Real-number model blocks

set image [file join $root build tests model_checks.vvp]
file mkdir [file dirname $image]
set cases [file join $root tests cases parameters]
puts "  compiling the model's tank, rail channel and parameter reader"
exec iverilog -g2012 -o $image [file join $root model model_parameters.sv] [file join $root model coil_tank.sv] \
    [file join $root model rail_channel.sv] [file join $root tests model model_checks.sv]

# Run the checks on one parameter file and return what they print
proc model_checks {name} {
    global image cases
    set status [catch {exec vvp -n $image +parameters=[file join $cases $name] 2>@1} output]
    return [list $status $output]
}

# Read one printed figure
proc printed {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

lassign [model_checks tables.txt] status output
check "model checks ran on tables.txt" {$status == 0}

# The unloaded tank rings at Q times its EMF, 20 x 40 mV
check_near "tank: unloaded peak 0.799 V" [printed $output tank_peak_v] 0.799 0.004

# A closed switch charges 47 nF through 2.5 ohm to 63.2 % in 117.5 ns
check_near "rail: one time constant from a 100 mV coil" [printed $output rail_after_rc_v] 0.06316 0.0002

# Tables interpolate between points, and the coil comparator's grid sorts its records
check_near "ron: flat part of the table" [printed $output ron_at_1p7_ohm] 2.5 1e-6
check_near "ron: rising part of the table" [printed $output ron_at_2p0_ohm] 3.5 1e-6
check_near "coil comparator: bilinear lateness at 1.66 V and 0.55 V/us" \
    [printed $output residual_at_1p66_0p55_ns] 0.9778 1e-3
check_near "rail comparator: offset at 1.7 V" [printed $output rail_offset_at_1p7_mv] 0.9545 1e-3
check_near "rail comparator: lateness at 1.7 V" [printed $output rail_late_at_1p7_ns] 60.4545 1e-3

# Bad parameter files stop the model with a message
foreach {name message} {
    no_strongarm.txt "*no strongarm record*"
    short_tap.txt "*tap needs a code and five voltages*"
    falling_ron.txt "*ron records do not rise*"
    grid_hole.txt "*coil_residual grid has holes*"
    garbled_driver.txt "*driver needs two delays*"
    unknown_record.txt "*unknown record rail_switch*"
    missing.txt "*cannot open the parameter file*"
} {
    lassign [model_checks $name] status output
    check "parameters: $name refused" {[string match "*FATAL*" $output] && [string match $message $output]}
}
