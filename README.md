# papilla-steps

papilla-steps is the multi-rail synchronous rectifier of a wireless retinal stimulator, drawn
at transistor level in SKY130. From the 125 kHz secondary coil it charges five supply rails to
trimmed steps of 66 mV above a 1.5 V mid rail (VMID), so that adiabatic electrode drivers can
step through them. In each coil cycle one rail that is below its reference is connected to the
coil through its own switch. A slope-compensated continuous comparator closes the switch as the
rising coil crosses the rail, firing early by its own delay, and a second one opens it when the
rail reaches its reference tap.

The design follows the rectifier of "Adiabatic Electrode Stimulator" (S. K. Kelly, a chapter of a
handbook on neural engineering), sections "Synchronous Rectifier Chip Architecture", "Rectifier
Reference Voltages", "Clocked Comparators" and "Continuous Comparator".

```
 TRIM --> vt_reference --Iref--> tap_string --TAP1..5--+------------------+
                                                       |                  |
 RAIL1..5 ------------------------------------> strongarm x5         analog_mux (taps)
                                                       | LOW1..5          | SEL
 CLK, RST_N --> rail_select <--FIRE (level_down)--+    |                  v
                 | WATCH1..5, CHARGE              |  analog_mux (rails) --> rail comparator --STOP--+
                 v                                |    | SEL          (slope_comparator)          |
 COIL --+--> coil comparator --FIRE---------------+----|------------> switch_driver x5 <-----------+
        |    (slope_comparator)                                          | GN
        +--------------------------------------------------------> rail_switch x5 --> RAIL1..5
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | every analog block |
| VDDL | supply | 1.62 to 1.98 V | logic |
| VSS | ground | 0 V | ground and substrate |
| VMID | input | 1.5 V | mid rail from the system: coil return, string bottom, load return |
| COIL | inout | VMID ± 0.8 V | secondary coil terminal, the other terminal is VMID |
| RAIL1 to RAIL5 | output | VMID + k × 66 mV | 47 nF and the load to VMID on each, off chip |
| CLK | input | VDDL | 1 MHz |
| RST_N | input | VDDL | asynchronous reset, active low |
| TRIM0 to TRIM2 | input | VDDA, static | reference trim, code 4 nominal |

Apply VDDA and VDDL with RST_N low before VMID and the coil where you can. While RST_N is low,
or VDDL is absent or below about 1.2 V, every switch is open. Where VDDL is lost while RST_N
stays high, the switches open only after the driver's pull-up detects the loss, later than when
RST_N falls with VDDL. The switches and the rail mux are native NMOS with no PMOS half, so with
the coil live and VDDA applied last no rail loses more than its sink takes, and the order above
is a recommendation rather than a condition of safety.

## Results

The datasheet (`doc/datasheet.md`) gives every figure with its corner, its bench and its view,
from one run of `signoff run signoff/rectifier.toml`. The table below repeats the rows of the
specification from that run. The corners are tt (3.3 V, 1.8 V, 27 C), slow (ss, 3.0 V, 1.62 V,
0 C, resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 70 C, low). "Stage extracted"
means that the power stage (both slope comparators, the five drivers and rail switches, both
muxes and the wiring between them) is simulated from its extracted layout and the reference, tap
string, StrongARMs and level shifters from their xschem netlists. "Model" means that the figure
comes from the real-number model on parameters from block runs at the same corner. The last
column gives the status as signoff's own table reads it: a row is "met on the schematic" while
any cell of its bench is simulated from its schematic, and the cells that keep it there are the
undrawn reference, tap string, StrongARMs and level shifters. The margin is the distance from
the worst corner to the nearer limit.

| Row | Limit | tt | slow | fast | Margin | Bench | View | signoff reads |
|---|---|---|---|---|---|---|---|---|
| Turn-on error, mV | ±40 | 3.4 | -4.4 | 12.8 | 27.2 | turnon | stage extracted | met on the schematic |
| Offset sigma, mV (30 samples) | 6 | 3.18 | 3.14 | 3.20 | 2.80 | offset | schematic | met on the schematic |
| Reference step error, % | ±15 | -0.75 | 0.36 | -2.21 | 12.79 | refstep | schematic | met on the schematic |
| Lowest rail minus tap, mV | -60 to 100 | -14.0 | -13.6 | -15.6 | 44.4 | regulate | stage extracted | met on the schematic |
| Highest rail minus tap, mV | -60 to 100 | 26.5 | 25.2 | 31.0 | 69.0 | regulate | stage extracted | met on the schematic |
| Rails in window (function) | 5 | 5 | 5 | 5 | 0 | regulate | stage extracted | met on the schematic |
| Reference start-up from zero current, VDDA steady, us | 50 | 2.79 | 3.51 | 2.17 | 46.5 | startup | schematic | met on the schematic |
| Quiescent power, uW | 280 at tt | 201.3 | | | 78.7 | regulate | stage extracted | met on the schematic |
| Model against transistors, rail means, mV | 20 | 4.48 | 4.35 | 9.19 | 10.8 | regulate | model against stage extracted | met on the schematic |
| Rise from VMID, coil cycles | 100 | 18 | 18 | 13 | 82 | model | model | met on the schematic |
| Efficiency, % (stretch) | 85 or more | 92.74 | 92.31 | 92.88 | 7.31 | model | model | met on the schematic |

The offset sigmas at slow and fast came from `signoff sim signoff/rectifier.toml offset
--corner slow --samples 30` (and `--corner fast`) on the same StrongARM, because a sign-off run
samples that row at tt alone. The same run also holds the rows of the design review (safety,
power-up, start current, off-switch leakage at the rated coil swing, mismatch of the turn-on
and of the rail trip), the logic testbench, the reset test and the OpenROAD flow, all met, and
the datasheet lists them.

The power stage and its four leaf cells are drawn, and each has a configuration of its own of
kind analog, with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match and a row of its own at every corner: `signoff/slope_comparator.toml` (residual timing,
nominal and under mismatch), `signoff/switch_driver.toml` (gate delay), `signoff/rail_switch.toml`
(on-resistance with its straps), `signoff/analog_mux.toml` (tap disturbance at a handover) and
`signoff/power_stage.toml` (delay from FIRE to each switch through the stage's wiring). All five
end SIGNOFF PASS.

![Power stage floorplan](doc/power_stage_layout.png)

The stage places five channels side by side, each a switch driver with its rail switch directly
above it, the two muxes below the drivers and the two comparators at the bottom under a VSS
plate. It is placed and wired by `layout/power_stage.tcl` with straight wires, and the pictures
are made by `make pictures` (`scripts/layout_png.py`) from the GDS that `make layout` writes.

Each block's shortest bench was also run once at the crossings that the operating ranges allow
(`make crossings`, outside CI), and `doc/crossings.md` holds the tables of that run. Nothing of
the specification is open. `signoff/pending` holds no row, and `make test` prints it at the end.

## Using it

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits in `signoff/rectifier.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs xschem, Magic, ngspice (with d_cosim), Yosys (with read_slang),
Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` with OpenROAD and KLayout, KLayout's
Python module for the layout pictures, Tcl with tcllib, and the SKY130 PDK under `PDK_ROOT`.
gnuplot draws the datasheet's curves (`make plots`), outside CI.

Run the regulation bench of the whole macro at the typical corner, which prints each rail's
lowest and highest value against its tap over the last five of 12 coil cycles:

    make regulate

Build everything from source (netlists, logic and layouts), run the project's tests, and run
`signoff run` on each configuration (this is what `.ci/run` calls):

    make test

`signoff sim signoff/rectifier.toml BENCH --corner tt` runs one bench while you design. `make
antiphase` runs the coil dropout case of the design review, `make strongcoil` runs the
regulation bench at fast with the coil at its rated 1.3 V swing, and `make crossings` runs each
block's shortest bench at the crossing corners and rewrites `doc/crossings.md` (`tclsh
scripts/crossings.tcl JOBS NAME ...` runs only the named benches or crossings). All three are
too long for CI. `make pictures` redraws the layout pictures. `make flow` takes the logic through the OpenROAD flow by hand in `build/flow`, and
`doc/model.md` tells how to run the real-number model on a parameter file.

A whole `.ci/run` on a clean clone with an empty HOME took 15 minutes 22 seconds on 8 cores
and 81 minutes of CPU in all (measured with `/usr/bin/time -v` around `bash .ci/run`, with
nothing else running), inside the 30 minutes and about 150 minutes of CPU aimed at, so a 2-core
machine needs at least 41 minutes. The whole-macro benches simulate the power stage extracted
flat, 857 devices and 2204 wiring capacitors. `regulate` is the longest single bench: one
transistor run of the regulation deck a corner, which also gives the model's agreement, took
7.3 to 8.3 minutes a corner in that run, and `turnon` 1.1 to 1.3 minutes (from the file times
of their run folders). The design notes give the breakdown and the savings that were tried and
not taken, because they would not simulate the extraction as Magic writes it.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaf cells: `reference`, `power_stage`, `rectifier` |
| `layout/` | Magic scripts that draw `slope_comparator`, `switch_driver`, `rail_switch` and `analog_mux` from the kit's devices, the script that places and wires them into `power_stage`, and their shared procedures |
| `rtl/` | `rail_select`, the rail choice and its watchdog |
| `model/` | the real-number SystemVerilog model, its block parameter runs and its records |
| `flow/` | ORFS configuration, constraints and scripts that route `rail_select` and time it at slow and fast |
| `benches/` | ngspice decks, the command benches (trim search, model, regulation with the model's agreement, logic), the model's run top, the logic testbench and reset test, and the logic's d_cosim wrapper |
| `scripts/` | synthesis, the gate-netlist converter, the step-error figure, the crossing run, the layout pictures and the datasheet plots |
| `signoff/` | the configurations, the locked limits and the open items |
| `tests/` | tests of the project's own scripts, the model and the logic, and the planted faults |
| `doc/` | the datasheet, the model's guide, the design review table, the design notes, the crossing tables and the pictures |

The logic acts in the whole-macro benches through ngspice's d_cosim, which runs
`rtl/rail_select.sv` in Icarus, because the kit's transistor flip-flops need a far finer time
step than the analog macro. It is also synthesised to sky130_fd_sc_hd cells at build time and
written as SPICE by `scripts/gates_to_spice.tcl`.
