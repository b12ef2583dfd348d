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
or VDDL is absent or below about 1.2 V, every switch is open. The switches and the rail mux are
native NMOS with no PMOS half, so with the coil live and VDDA applied last no rail loses more
than its sink takes, and the order above is a recommendation rather than a condition of safety.

## Results

Every figure below was printed by one run of `signoff run signoff/rectifier.toml` (the table
that it leaves in `build/signoff/rectifier/spec/`), except the rows marked with a configuration
of their own and the offset sigma at slow and fast, which came from `signoff sim
signoff/rectifier.toml offset --corner slow --samples 30` (and `--corner fast`), because a
sign-off run samples mismatch at tt alone. The corners are tt (3.3 V, 1.8 V, 27 C), slow (ss,
3.0 V, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 70 C, low).

The view column says what was simulated. "Core extracted" means that the coil and rail
comparators (`slope_comparator`) and the switch drivers (`switch_driver`) that the bench holds
come from their extracted layouts, with C-only extraction, and every other block from its
xschem netlist with junction areas and estimated wire loads. "Extracted" means that every
cell of the bench is drawn, and "schematic" that none is. In the whole-macro benches the logic runs in Icarus through
d_cosim and drives the macro through kit buffer cells. The margin is the distance from the worst
corner to the nearer limit.

| Row | Limit | tt | slow | fast | Margin | Bench | View |
|---|---|---|---|---|---|---|---|
| Rails in window (function) | 5 | 5 | 5 | 5 | 0 | regulate | core extracted |
| Lowest rail minus tap, mV | -60 to 100 | -13.9 | -15.0 | -17.5 | 42.5 | regulate | core extracted |
| Highest rail minus tap, mV | -60 to 100 | 27.6 | 28.3 | 30.9 | 69.1 | regulate | core extracted |
| Quiescent power, uW | 280 at tt | 170.3 | | | 109.7 | regulate | core extracted |
| Start current, first 100 ns, mA | 5 | 0.31 | 0.22 | 0.40 | 4.60 | regulate | core extracted |
| Turn-on error, mV | ±40 | 3.9 | -1.6 | 10.5 | 29.5 | turnon | core extracted |
| Turn-on error under mismatch, mV (30 samples) | ±40 | -7.5 to 5.8 | | | 32.5 | turnmatch | core extracted |
| Smallest charge of a visit, nC | 1 or more | 2.17 | 2.36 | 2.14 | 1.14 | turnon | core extracted |
| Stop high when fire rises | 0 | 0 | 0 | 0 | 0 | turnon | core extracted |
| Offset sigma, mV (30 samples) | 6 | 3.32 | 3.09 | 3.16 | 2.68 | offset | schematic |
| Reference step error, % | ±15 | -0.75 | 0.36 | -2.21 | 12.79 | refstep | schematic |
| Reference start-up, us | 50 | 2.79 | 3.50 | 2.17 | 46.5 | startup | schematic |
| Comparator bias start-up, us | 50 | 5.13 | 6.34 | 3.79 | 43.7 | startup | core extracted |
| Reference phase margin, degrees | 45 | 85.5 | 85.6 | 85.7 | 40.5 | stability | schematic |
| Comparator current over 1.45 to 1.95 V, % | ±20 | -6.2 | -4.5 | -7.4 | 12.6 | cmsweep | extracted |
| Comparator residual timing, ns | ±40 | 6.8 | -7.8 | 18.7 | 21.3 | cmsweep | extracted |
| Rail trip under mismatch, mV (30 samples) | ±40 | 4.3 to 14.4 | | | 25.6 | railtrip | extracted |
| Reset opens a conducting switch, ns | 100 | 26.9 | 31.6 | 22.6 | 68.4 | safety | core extracted |
| Loss of VDDL opens a conducting switch, ns | 100 | 79.1 | 87.9 | 79.0 | 12.1 | safety | core extracted |
| Closures with VDDL at 0 V or at 1.0 V with RST_N low | 0 | 0 | 0 | 0 | 0 | safety | core extracted |
| Gates on during a VDDA ramp applied last | 0 | 0 | 0 | 0 | 0 | powerup | core extracted |
| Rail droop beyond the sinks, VDDA last, uV | 1000 | 4.9 | 5.3 | 5.7 | 994 | powerup | core extracted |
| Current into VDDA, VDDA last, uA | 50 | 9.6 | 8.1 | 12.2 | 37.8 | powerup | core extracted |

The drawn cells have configurations of their own, each of kind analog, with zero DRC errors in
the kit's KLayout deck and in Magic's full rules and an LVS match (`signoff run
signoff/slope_comparator.toml` and `signoff run signoff/switch_driver.toml`, both SIGNOFF PASS).
The comparator's residual timing is also judged there at the two crossings of passives against
transistors, where it reads +36.8 ns (ss, resistors and capacitors low) and -33.3 ns (ff, high).
The driver's delay from FIRE to its switch's threshold, into the switch's own gate, is 2.29,
2.90 and 1.95 ns at tt, slow and fast against the 10 ns of the turn-on budget.

| Cell | Size | Area |
|---|---|---|
| `slope_comparator` | 139.6 x 41.4 um | 5782 um2 |
| `switch_driver` | 122.1 x 46.9 um | 5729 um2 |

![Drawn slope comparator](doc/slope_comparator_layout.png)

![Drawn switch driver](doc/switch_driver_layout.png)

The pictures are made by `scripts/layout_png.py` from the GDS that `make layout` writes.

Each block's shortest bench was also run once at the crossings that the operating ranges allow
(`make crossings`, outside CI), and `doc/crossings.md` holds the tables of that run. The rows of
the real-number model, the logic bench and the flow are not built yet, and are listed with
their reasons in `signoff/pending`, which `make test` prints at the end.

## Using it

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits in `signoff/rectifier.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs xschem, Magic, ngspice (with d_cosim), Yosys (with read_slang),
Icarus Verilog, KLayout's Python module for the layout pictures, Tcl with tcllib, and the
SKY130 PDK under `PDK_ROOT`.

Run the regulation bench of the whole macro at the typical corner, which prints each rail's
lowest and highest value against its tap over the last five of 12 coil cycles:

    make regulate

Build everything from source (netlists, logic and layouts), run the project's tests, and run
`signoff run` on each configuration (this is what `.ci/run` calls):

    make test

`signoff sim signoff/rectifier.toml BENCH --corner tt` runs one bench while you design. `make
antiphase` runs the coil dropout case of the design review, and `make crossings` runs each
block's shortest bench at the crossing corners and rewrites `doc/crossings.md`. Both are too
long for CI.

A whole `.ci/run` on a clean clone took 13 minutes on 8 cores and 84 minutes of CPU in all
(measured with `/usr/bin/time` around `bash .ci/run`), so a 2-core machine needs about 45
minutes. The regulation run is the longest single run, at about 10 minutes of CPU a corner on
one thread, and the 30 mismatch samples of `turnmatch` take about 12 minutes of CPU together.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaf cells: `reference`, `power_stage`, `rectifier` |
| `layout/` | Magic scripts that draw `slope_comparator` and `switch_driver` from the kit's devices |
| `rtl/` | `rail_select`, the rail choice and its watchdog |
| `benches/` | ngspice decks, the trim-search command bench and the logic's d_cosim wrapper |
| `scripts/` | synthesis, the gate-netlist converter, the step-error figure, the crossing run and the layout pictures |
| `signoff/` | the configurations, the locked limits and the open items |
| `tests/` | tests of the project's own scripts and of the logic, and the planted faults |
| `doc/` | the design review table, the design notes, the crossing tables and the layout pictures |

The logic acts in the whole-macro benches through ngspice's d_cosim, which runs
`rtl/rail_select.sv` in Icarus, because the kit's transistor flip-flops need a far finer time
step than the analog macro. It is also synthesised to sky130_fd_sc_hd cells at build time and
written as SPICE by `scripts/gates_to_spice.tcl`.
