# papilla-steps datasheet

papilla-steps is a five-rail synchronous rectifier macro in SKY130 for a wireless retinal
stimulator. It charges five supply rails from a 125 kHz secondary coil to trimmed steps of
66 mV above a 1.5 V mid rail (VMID), for adiabatic electrode drivers that step through them. In
each coil cycle the macro connects one rail that is below its reference tap to the coil through
a native NMOS switch. A slope-compensated continuous comparator closes the switch as the rising
coil crosses the rail, firing early by its own delay, and a second one opens it when the rail
reaches its tap. Five StrongARM latches tell the rail-selection logic which rails are low, and
the logic serves them in round-robin order.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | every analog block |
| VDDL | supply | 1.62 to 1.98 V | logic and the logic side of the level shifters |
| VSS | ground | 0 V | ground and substrate |
| VMID | input | 1.5 V | mid rail: coil return, tap string bottom, load return |
| COIL | inout | VMID ± 0.8 V | secondary coil terminal, the other terminal on VMID |
| RAIL1 to RAIL5 | output | VMID + k × 66 mV | 47 nF and the load to VMID on each, off chip |
| CLK | input | VDDL | 1 MHz |
| RST_N | input | VDDL | asynchronous reset, active low |
| TRIM0 to TRIM2 | input | VDDA, static | reference trim, code 4 nominal |

## Operating conditions

| Condition | Range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDL | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Coil | 58 uH, Q = 20, tuned to 125 kHz by 27.95 nF, 0.8 V peak unloaded |
| Load on each rail | 47 nF and 20 uA to VMID |
| CLK | 1 MHz from the system |

Apply VDDA and VDDL with RST_N low before VMID and the coil where you can. While RST_N is low,
or VDDL is absent or below about 1.2 V, every switch is open and no rail is charged. The
switches and the rail mux are native NMOS with no PMOS half, so with the coil live and VDDA
applied last no rail loses more than its sink takes.

## Corners and views

Every figure below was printed by one run of `signoff run signoff/rectifier.toml`, except where
a row names another command. The corners are tt (3.3 V, 1.8 V, 27 C), slow (ss, 3.0 V, 1.62 V,
0 C, resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 70 C, resistors and capacitors
low). Mismatch rows draw 30 fixed seeds at tt.

The view says what was simulated.

| View | Meaning |
|---|---|
| core extracted | the coil and rail comparators and the switch drivers from their extracted layouts (capacitance only), every other block from its xschem netlist with junction areas and estimated wire loads, the logic in Icarus through d_cosim driving kit buffer cells |
| extracted | every cell of the bench from its extracted layout |
| schematic | every cell from its xschem netlist |
| model | the real-number model (`doc/model.md`), on parameters from block runs at the same corner, the drawn blocks extracted |
| logic | `rtl/rail_select.sv` in Icarus, or its routed layout for the timing rows |

## Regulation

The rails start 30 mV below their taps and run for 12 coil cycles. The figures cover the last
five cycles.

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| Rails inside their windows | 5 | 5 | 5 | 5 | regulate | core extracted |
| Lowest rail minus its tap, mV | -60 to 100 | -14.0 | -16.6 | -17.1 | regulate | core extracted |
| Highest rail minus its tap, mV | -60 to 100 | 27.5 | 28.7 | 30.8 | regulate | core extracted |
| Quiescent power from VDDA and VDDL, sinks excluded, uW | 280 at tt | 168.7 | | | regulate | core extracted |
| Largest supply current in the first 100 ns, mA | 5 | 0.31 | 0.22 | 0.40 | regulate | core extracted |

## Switch timing

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| COIL minus RAIL at switch turn-on, worst rail, mV | ±40 | 3.9 | -1.6 | 10.5 | turnon | core extracted |
| The same on rail 5 under mismatch, 30 samples, mV | ±40 | -7.5 to 5.8 | | | turnmatch | core extracted |
| Smallest charge of one visit, nC | 1 or more | 2.17 | 2.36 | 2.14 | turnon | core extracted |
| Crossings with STOP still high when FIRE rises | 0 | 0 | 0 | 0 | turnon | core extracted |
| Coil comparator timing against the crossing at 0.55 V/us, 1.45 to 1.95 V, ns | ±40 | 6.8 | -7.8 | 18.7 | cmsweep | extracted |
| Coil comparator supply current over 1.45 to 1.95 V, % of its value at 1.66 V | ±20 | -6.2 | -4.5 | -7.4 | cmsweep | extracted |
| Rail comparator trip against the tap at 0.2 V/us under mismatch, 30 samples, mV | ±40 | 4.3 to 14.4 | | | railtrip | extracted |

The comparator's timing is also held to ±40 ns at the two crossings of passives against
transistors, where it reads +36.8 ns (ss, resistors and capacitors low) and -33.3 ns (ff, high),
in `signoff run signoff/slope_comparator.toml`. The driver's delay from FIRE to the rail 5
switch's threshold is 2.29, 2.90 and 1.95 ns at tt, slow and fast against a 10 ns budget, in
`signoff run signoff/switch_driver.toml`.

## Clocked comparators

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| StrongARM input offset sigma, untrimmed, 30 samples, mV | 6 | 3.18 | 3.14 | 3.20 | offset | schematic |

The sigmas came from `signoff sim signoff/rectifier.toml offset --corner tt --samples 30` (and
`--corner slow`, `--corner fast`), run after the bench's tolerance was tightened, because a
sign-off run draws mismatch at tt alone.

## Reference

The reference is trimmed once at 27 C and 3.3 V for each process corner, and then held at the
corner's own temperature and supply. The trim search chose code 4 at every corner.

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| Worst step error against 66 mV a step, % | ±15 | -0.75 | 0.36 | -2.21 | refstep | schematic |
| Reference and string supply current, uA | | 9.85 | 9.01 | 10.93 | refstep | schematic |
| Reference settled to 1 % after VDDA rises, us | 50 | 2.79 | 3.50 | 2.17 | startup | schematic |
| Comparator bias at its operating current after VDDA rises, us | 50 | 5.13 | 6.34 | 3.79 | startup | core extracted |
| Phase margin of the reference loop, degrees | 45 | 85.5 | 85.6 | 85.7 | stability | schematic |

The step (TAP5 / 5) at each trim code, from the block runs of the `model` bench at each corner
and its own temperature and supply (`parameters.txt` in each run folder, view schematic):

| TRIM[2:0] | tt, mV | slow, mV | fast, mV |
|---|---|---|---|
| 0 | 49.22 | 49.78 | 48.48 |
| 1 | 53.30 | 53.91 | 52.50 |
| 2 | 57.37 | 58.02 | 56.52 |
| 3 | 61.44 | 62.13 | 60.53 |
| 4 | 65.50 | 66.24 | 64.54 |
| 5 | 69.57 | 70.34 | 68.55 |
| 6 | 73.63 | 74.44 | 72.55 |
| 7 | 77.68 | 78.54 | 76.55 |

![Step against trim code](trim.png)

## Power-up, reset and loss of VDDL

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| RST_N falling to the rail 5 switch back under its threshold, ns | 100 | 26.9 | 31.6 | 22.6 | safety | core extracted |
| A 100 ns fall of VDDL to the switch back under its threshold, ns | 100 | 79.1 | 87.9 | 79.0 | safety | core extracted |
| Closures with VDDL at 0 V, or at 1.0 V with RST_N low | 0 | 0 | 0 | 0 | safety | core extracted |
| Switch gates on during a 10 us VDDA ramp applied last | 0 | 0 | 0 | 0 | powerup | core extracted |
| Rail droop beyond the sinks over that ramp, uV | 1000 | 4.9 | 5.3 | 5.7 | powerup | core extracted |
| Current into VDDA over that ramp, uA | 50 | 9.6 | 8.1 | 12.2 | powerup | core extracted |

## Model

The real-number model takes its parameters from block runs at each corner and runs the logic
as it is. It shows the rise from VMID and the efficiency of the power stage, which are too long
for the transistor benches, and it is compared with the transistors on the regulation case.

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| Coil cycles until all five rails rise from VMID into their windows and stay | 100 | 18 | 17 | 18 | model | model |
| Efficiency, power into the rails over power leaving the coil, % | 85, stretch | 92.22 | 91.17 | 92.25 | model | model |
| Largest difference of a rail's mean from the transistors, mV | 20 | 6.58 | 6.24 | 9.04 | agreement | model against core extracted |

Rail means over the last five of 12 coil cycles of the regulation case, in mV above VMID
(`agreement`):

| Rail | tt model | tt transistors | slow model | slow transistors | fast model | fast transistors |
|---|---|---|---|---|---|---|
| 1 | 75.8 | 72.0 | 77.4 | 77.0 | 74.2 | 70.4 |
| 2 | 139.2 | 142.4 | 140.9 | 142.0 | 136.3 | 141.0 |
| 3 | 201.9 | 205.6 | 203.9 | 208.3 | 198.0 | 202.6 |
| 4 | 264.4 | 271.0 | 265.8 | 272.0 | 259.4 | 268.5 |
| 5 | 326.0 | 331.4 | 329.1 | 329.2 | 320.7 | 327.6 |

![Rise of the rails from VMID on the model at tt](rise.png)

The plot shows each rail's mean in each coil cycle of the `model` bench at tt, with the taps
dashed.

## Logic

`rail_select` picks, at each fall of FIRE, the first rail after the last one served that is
below its tap, and loads it with CHARGE set within three CLK periods. A rail that the coil
cannot reach passes its turn on when the watchdog moves on after two silent coil periods, and
the watchdog's turns always have CHARGE low. A WATCH that is not one-hot returns to rail 1 with
CHARGE low at the next clock edge.

| Figure | Limit | Value | Bench | View |
|---|---|---|---|---|
| Failed checks of the testbench around the model | 0 | 0 | logic | logic |
| Coil cycles whose rail choice was checked | 50 or more | 117 | logic | logic |
| Output bits unknown after reset, RTL and gate netlist | 0 | 0 | logic | logic |
| Routing, antenna and KLayout DRC violations | 0 | 0 | flow | logic |
| Worst setup slack, slow and fast, 5 % derate, ns | 0 or more | 3.684 | flow | logic |
| Worst hold slack, slow and fast, 5 % derate, ns | 0 or more | 0.208 | flow | logic |

The flow places and routes `rail_select` with sky130_fd_sc_hd cells by the kit's stock OpenROAD
flow (`flow/flow.tcl`) on a 60 × 60 um die, with 133 logic cells of 1385 um2 (the cell type
report of `6_report.log` in the `flow` bench's run folder). It is timed on the routed layout with
extracted parasitics, at ss, 1.60 V, -40 C and at ff, 1.95 V, -40 C, which bound the logic rail
and temperature range. The setup figure is set by the 5 ns bound on the asynchronous RST_N and
FIRE into their first registers, and the clocked paths have 46 ns to spare
(`timing_setup_slow.rpt` of the same run). Both corners use the platform's single set of
extraction rules, and the fast library is at 1.95 V, because the kit has none at 1.98 V.

## Layout

The coil and rail comparators and the switch drivers are drawn with the kit's device generators
and extracted. Each has a configuration of its own of kind analog with zero DRC errors (the
kit's KLayout deck and Magic's full rules) and an LVS match.

| Cell | Size | Area |
|---|---|---|
| `slope_comparator` | 139.6 x 41.4 um | 5782 um2 |
| `switch_driver` | 122.1 x 46.9 um | 5729 um2 |

![Drawn slope comparator](slope_comparator_layout.png)

![Drawn switch driver](switch_driver_layout.png)

## Making the figures

`make test` runs every configuration. `make plots` redraws `rise.png` and `trim.png` with
gnuplot from the last run folder of the rectifier (`scripts/datasheet_plots.tcl`), and the
layout pictures come from `scripts/layout_png.py`.
