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
        |    (slope_comparator)                                          | GN, GP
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

Apply VDDA and VDDL with RST_N low before VMID and the coil. While RST_N is low or VDDL is absent,
every switch is open. A live coil on an unpowered macro is outside the operating conditions,
because with VDDA absent the PMOS half of each switch sees its gate and well at 0 V and conducts.

## Results

Every figure below was printed by a bench of `signoff/rectifier.toml`, run with `signoff sim
signoff/rectifier.toml BENCH --corner CORNER` on the schematic view (leaf cells netlisted from
xschem with estimated wire loads, the logic as synthesised sky130_fd_sc_hd cells simulated from
their extracted layouts). No block is drawn yet, so no figure comes from an extracted layout, and
the real-number model is not built yet. The corners are tt (3.3 V, 1.8 V, 27 C), slow (ss,
3.0 V, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 70 C, low). CPU
is the time of one run at tt on one thread.

| Row | Limit | tt | slow | fast | Bench | CPU |
|---|---|---|---|---|---|---|
| Rails in window (function) | 5 | 5 | 5 | 0 | regulate | 12.7 min |
| Lowest rail minus tap, mV | -60 to 100 | -38.6 | -34.5 | -75.5 | regulate | |
| Highest rail minus tap, mV | -60 to 100 | 41.5 | 28.3 | 6.6 | regulate | |
| Quiescent power, uW | 280 at tt | 166.9 | 98.8 | 247.8 | regulate | |
| Turn-on error, mV | ±40 | -6.4 | -11.8 | 3.2 | turnon | 39 s |
| Stop high when fire rises | 0 | 0 | 0 | 0 | turnon | |
| Offset sigma, mV (30 samples) | 6 | 3.32 | 3.09 | 3.16 | offset | 112 s |
| Reference step error, % | ±15 | -0.75 | 0.36 | -2.21 | refstep | 4 s |
| Reference start-up, us | 50 | 2.79 | 3.50 | 2.18 | startup | 10 s |
| Comparator bias start-up, us | 50 | 0.95 | 0.96 | 0.94 | startup | |
| Reference phase margin, degrees | 45 | 85.5 | 85.6 | 85.7 | stability | 2 s |
| Comparator current over 1.45 to 1.95 V, % | ±20 | -6.1 | -4.6 | -7.3 | cmsweep | 4 s |
| Comparator residual timing, ns | ±40 | -17.6 | -23.1 | -7.2 | cmsweep | |
| Reset opens a conducting switch, ns | 100 | 7.3 | 8.5 | 6.7 | safety | 9 s |
| Gates on during VDDA ramp | 0 | 0 | 0 | 0 | powerup | 11 s |

At the fast corner the rails are not charged: the switches open within a few nanoseconds of
closing (see the design notes), and this row is open in `signoff/pending`. The regulation run
takes 12.7 minutes of CPU at tt, over the 10 minutes planned for it. The trim code chosen by the
trim search is 4 at all three corners. The energy dumped in one
visit, printed by `turnon` for the record, is 37 pJ at tt. Rows that are not met, and the rows
of the model, the logic bench and the flow that are not built yet, are listed with their reasons
in `signoff/pending`, which `make test` prints at the end.

## Using it

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits in `signoff/rectifier.limits.toml`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs xschem, ngspice, Yosys (with read_slang), Icarus Verilog, Tcl
with tcllib, and the SKY130 PDK under `PDK_ROOT`.

Run the regulation bench of the whole macro at the typical corner, which prints each rail's
lowest and highest value against its tap over the last five of 12 coil cycles:

    make regulate

Build everything from source, run the project's tests, and run `signoff run` on each
configuration (this is what `.ci/run` calls):

    make test

`signoff sim signoff/rectifier.toml BENCH --corner tt` runs one bench while you design. `make
antiphase` runs the coil dropout case of the design review, which is too long for CI.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `spice/` | hand-written levels above the leaf cells: `reference`, `power_stage`, `rectifier` |
| `rtl/` | `rail_select`, the rail choice and its watchdog |
| `benches/` | ngspice decks and the trim-search command bench |
| `scripts/` | synthesis, the gate-netlist converter and the step-error figure |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | tests of the project's own scripts and of the logic |
| `doc/` | the design review table and the design notes |

The logic is synthesised from `rtl/rail_select.sv` to sky130_fd_sc_hd cells at build time and
written as SPICE by `scripts/gates_to_spice.tcl`, so that the whole-macro benches simulate it as
transistors.
