# papilla-steps datasheet

papilla-steps is a five-rail synchronous rectifier macro in SKY130 for a wireless retinal
stimulator. It charges five supply rails from a 125 kHz secondary coil to trimmed steps of
66 mV above a 1.5 V mid rail (VMID), for adiabatic electrode drivers that step through them. In
each coil cycle the macro connects one rail that is below its reference tap to the coil through
a native NMOS switch. A slope-compensated continuous comparator closes the switch as the rising
coil crosses the rail, firing early by its own delay, and a second one opens it when the rail
reaches its tap. Five StrongARM latches tell the rail-selection logic which rails are low, and
the logic serves them in round-robin order.

Each rail switch is a native NMOS (nfet_05v0_nvt, 3150/0.9 um) alone, where the specification
names a transmission gate. A PMOS half would need its well on VDDA, and with the coil live and
VDDA applied last that well pulled rail 5 from 1.830 to 1.370 V and drove 156 mA into VDDA
(design review, R14). The native device also carries every rail on its own: the thick-oxide
NMOS collapses on the top rails at the slow corner, and the PMOS is five to nine times worse per
um. The cost is width and gate charge. The NMOS alone needs 3150 um for 2.4 Ohm at tt with its
straps, and its gate charge, the main dynamic load on VDDA, grows with that width, where a
transmission gate of the same resistance would split it between two smaller devices. An open switch also conducts once the
coil's trough comes within about 0.3 V of VSS, which sets the coil rating below.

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
or VDDL is absent or below about 1.2 V, every switch is open and no rail is charged. Where VDDL
is lost while RST_N stays high, the switches open only after the driver's pull-up detects the
loss, later than when RST_N falls with VDDL. The switches and the rail mux are native NMOS with
no PMOS half, so with the coil live and VDDA applied last no rail loses more than its sink takes.

## Corners and views

Every figure below was printed by one run of `signoff run signoff/rectifier.toml` on a clean
clone, except where a row names another command. The corners are tt (3.3 V, 1.8 V, 27 C), slow
(ss, 3.0 V, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 70 C,
resistors and capacitors low). Mismatch rows draw 30 fixed seeds at tt unless they name their
corners.

The view says what was simulated. signoff's own table (`build/signoff/rectifier/spec/table.md`)
reads a whole-macro row "met on the schematic" while any cell of its bench is simulated from
its schematic. In this macro those cells are the reference, the tap string, the StrongARMs and
the level shifters, which are not drawn yet.

| View | Meaning | signoff reads it as |
|---|---|---|
| stage extracted | the power stage (both slope comparators, the five drivers and switches, both muxes and the wiring between them) extracted flat from its layout (capacitance only), the reference, tap string, StrongARMs and level shifters from their xschem netlists with junction areas and estimated wire loads, the logic in Icarus through d_cosim driving kit buffer cells | met on the schematic |
| extracted | every cell of the bench from its extracted layout | met |
| schematic | every cell from its xschem netlist | met on the schematic |
| model | the real-number model (`doc/model.md`), on parameters from block runs at the same corner, the drawn blocks extracted | met on the schematic |
| logic | `rtl/rail_select.sv` in Icarus, or its routed layout for the timing rows | met |

## Regulation

The rails start 30 mV below their taps and run for 12 coil cycles. The figures cover the last
five cycles.

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| Rails inside their windows | 5 | 5 | 5 | 5 | regulate | stage extracted |
| Lowest rail minus its tap, mV | -60 to 100 | -14.0 | -13.6 | -15.6 | regulate | stage extracted |
| Highest rail minus its tap, mV | -60 to 100 | 26.5 | 25.2 | 31.0 | regulate | stage extracted |
| Quiescent power from VDDA and VDDL, sinks excluded, uW | 280 at tt | 201.3 | | | regulate | stage extracted |
| Largest supply current in the first 100 ns, mA | 5 | 0.31 | 0.21 | 0.39 | regulate | stage extracted |

![Rails against their taps over the regulation run](regulate.png)

The plot shows each rail minus its own tap over the 12 coil cycles at each corner, with the
window's limits dashed. Note that the quiescent power grew from 168.7 uW on the first drawn core
to 201.3 uW. The redrawn comparators draw 19.27 uA each at balance (`cmsweep` at tt,
`signoff run signoff/slope_comparator.toml`) against 18.18 uA for the first drawn comparator in
the same bench, which accounts for 7 uW. The
rest flows while the drawn stage switches, and was not broken down further.

## Switch timing

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| COIL minus RAIL at switch turn-on, worst rail, mV | ±40 | 3.4 | -4.4 | 12.8 | turnon | stage extracted |
| The same on rail 5 under mismatch, 30 samples, mV | ±40 | -5.7 to 4.7 | | | turnmatch | stage extracted |
| Smallest charge of one visit, nC | 1 or more | 2.15 | 2.25 | 2.19 | turnon | stage extracted |
| Crossings with STOP still high when FIRE rises | 0 | 0 | 0 | 0 | turnon | stage extracted |
| Coil comparator timing against the crossing at 0.55 V/us, 1.45 to 1.95 V, ns | ±40 | -5.1 | -14.9 | 23.3 | cmsweep | extracted |
| Coil comparator supply current over 1.45 to 1.95 V, % of its value at 1.66 V | ±20 | -0.9 | -1.7 | -1.2 | cmsweep | extracted |
| Rail comparator trip against the tap at 0.2 V/us under mismatch, 30 samples, mV | ±40 | 5.4 to 15.3 | | | railtrip | extracted |

![Turn-on error against rail](turnon.png)

The plot shows COIL minus RAIL when each rail's switch passes its threshold, at each corner
(`turnon`).

The drawn blocks are also signed off alone, each by its own configuration on its extracted
layout, at tt, slow and fast.

| Figure | Limit | tt | slow | fast | Configuration |
|---|---|---|---|---|---|
| Comparator timing against the crossing, worst over 1.45 to 1.95 V, ns | ±40 | -5.1 | -14.9 | 23.3 | `slope_comparator` |
| Driver delay from FIRE to the rail 5 switch's threshold, ns | 10 | 2.25 | 2.90 | 1.89 | `switch_driver` |
| Switch on-resistance at RAIL 1.83 V, GN at VDDA, 10 mA, straps included (rc), Ohm | 3.5 (2.5 at tt, stretch) | 2.40 | 2.91 | 2.25 | `rail_switch` |
| Largest tap excursion at a SEL handover, mV | 10 | 5.87 | 5.13 | 6.81 | `analog_mux` |
| Delay from FIRE to each switch past its threshold through the stage's wiring, worst channel, ns | 10 | 2.42 | 3.23 | 1.96 | `power_stage` |

The comparator's timing is also held to ±40 ns at the two crossings of passives against
transistors, where it reads 23.5 ns (ss, resistors and capacitors
low) and -23.3 ns (ff, high), and under mismatch with 30 samples at
fast and at both crossings, where it spans -31.7 to 36.8 ns (row
`residual_timing_mismatch`). The switch's resistance is read from Magic's resistance
extraction, which joins each 87.5 um finger at one point of its strip and so reads more strap
resistance than the finger has. Its schematic gives 2.12 Ohm at tt.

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
| Reference settled to 1 % after release from zero current, VDDA steady, us | 50 | 2.79 | 3.51 | 2.17 | startup | schematic |
| Comparator bias at its operating current after VDDA rises, us | 50 | 5.09 | 6.27 | 3.86 | startup | comparator extracted |
| Phase margin of the reference loop, degrees | 45 | 85.5 | 85.6 | 85.7 | stability | schematic |

The start-up row gives the slowest of the three cases of `startup`, the reference held at zero
current on a steady VDDA and released. The bench's 10 us and 1 ms VDDA ramps settle sooner: at
slow, 1.81 us after the 10 us ramp passes 90 %, and already settled when the 1 ms ramp passes
99 % (`signoff sim signoff/rectifier.toml startup --corner slow`, schematic). A faster VDDA edge
settles later than this row's figure, as a copy of the deck with a 100 ns ramp showed at slow,
run once outside CI.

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
| RST_N falling to the rail 5 switch back under its threshold, ns | 100 | 19.6 | 20.3 | 18.6 | safety | stage extracted |
| A 100 ns fall of VDDL, with RST_N falling with it, to the switch back under its threshold, ns | 100 | 69.4 | 73.6 | 70.4 | safety | stage extracted |
| Closures with VDDL at 0 V, or at 1.0 V with RST_N low | 0 | 0 | 0 | 0 | safety | stage extracted |
| Switch gates on during a 10 us VDDA ramp applied last | 0 | 0 | 0 | 0 | powerup | stage extracted |
| Rail droop beyond the sinks over that ramp, uV | 1000 | 17.3 | 17.0 | 17.7 | powerup | stage extracted |
| Current into VDDA over that ramp, uA | 50 | 9.6 | 8.1 | 12.2 | powerup | stage extracted |

With RST_N held high while VDDL falls, the switch opens only when the driver's pull-up detects
the loss, later than this row's 100 ns limit, while FIRE and STOP still end the visit.

## Absolute maximum ratings

Each rating comes from the run that it names. Beyond them the macro was not simulated.

| Rating | Value | Run |
|---|---|---|
| Unloaded coil swing, peak about VMID | 1.3 V | `offleak`: the largest swing at which an open switch leaks less than 1 % of its rail's 20 uA sink, averaged over a coil period, is 1.41 V at tt, 1.47 V at slow and 1.32 V at fast. At 1.3 V the worst leak is 107 nA at fast (row `off_leak_rated`, 200 nA at every corner) |
| VDDA with VDDL at its lowest | 3.6 V with 1.62 V | `turnon`, `safety` and `powerup` at sf, 0 C (`make crossings`, crossing shifter_high) |
| VDDA at its lowest with VDDL at its highest | 3.0 V with 1.98 V | the same benches at fs, 70 C (crossing shifter_low) |
| Supply order | any, VDDA last included | `powerup`: VDDA ramped last with VDDL, VMID and the coil live (rows `powerup_closed`, `powerup_droop`, `powerup_vdda_in`) |
| Loss of VDDL while a switch conducts | allowed | `safety`: VDDL removed 50 ns into a conduction, with RST_N falling with it (rows `vddl_loss_open`, `vddl_loss_closed`). With RST_N held high the switch opens later, when the driver's pull-up detects the loss |

The coil rating is the swing of the coil alone, with no switch closed. A loaded tank swings less,
so 1.3 V unloaded leaves each rail's leakage under 1 % of its sink.
trough forward-biases the switches' junctions.

## Model

The real-number model takes its parameters from block runs at each corner and runs the logic
as it is. It shows the rise from VMID and the efficiency of the power stage, which are too long
for the transistor benches, and it is compared with the transistors on the regulation case.

| Figure | Limit | tt | slow | fast | Bench | View |
|---|---|---|---|---|---|---|
| Coil cycles until all five rails rise from VMID into their windows and stay | 100 | 18 | 18 | 13 | model | model |
| Efficiency, power into the rails over power leaving the coil, % | 85, stretch | 92.74 | 92.31 | 92.88 | model | model |
| Largest difference of a rail's mean from the transistors, mV | 20 | 4.48 | 4.35 | 9.19 | regulate | model against stage extracted |

Rail means over the last five of 12 coil cycles of the regulation case, in mV above VMID
(`regulate`):

| Rail | tt model | tt transistors | slow model | slow transistors | fast model | fast transistors |
|---|---|---|---|---|---|---|
| 1 | 72.9 | 71.8 | 73.8 | 71.2 | 74.8 | 71.1 |
| 2 | 139.5 | 140.8 | 141.4 | 140.8 | 136.7 | 141.4 |
| 3 | 203.0 | 205.0 | 205.5 | 208.6 | 198.3 | 203.6 |
| 4 | 266.1 | 270.6 | 269.2 | 273.5 | 260.0 | 269.2 |
| 5 | 329.0 | 331.2 | 332.5 | 333.7 | 321.4 | 327.4 |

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

The power stage and its leaves are drawn with the kit's device generators and extracted. Each
has a configuration of its own of kind analog with zero DRC errors (the kit's KLayout deck and
Magic's full rules) and an LVS match, and the stage's own configuration checks the leaves again
as it places them.

| Cell | Size | Area | Configuration |
|---|---|---|---|
| `slope_comparator` | 170.5 x 36.0 um | 6134 um2 | `signoff/slope_comparator.toml` |
| `switch_driver` | 96.0 x 29.1 um | 2795 um2 | `signoff/switch_driver.toml` |
| `rail_switch` | 96.0 x 53.8 um | 5167 um2 | `signoff/rail_switch.toml` |
| `analog_mux` | 19.5 x 5.3 um | 103 um2 | `signoff/analog_mux.toml` |
| `power_stage` | 507.0 x 164.9 um | 83599 um2 | `signoff/power_stage.toml` |

The stage places five channels side by side at a 96 um pitch. Each is a driver with its switch
directly above it, so that GN joins them by abutment on a 2 um strap. COIL runs along the
switches on a metal 5 plate from edge to edge, and each RAIL leaves on the top edge. The muxes
sit below the drivers and the two comparators at the bottom, two cell rows away from GN and
SEL, under a VSS plate on metal 5. The logic inputs, TAP1 to TAP5, VDDL and COIL enter on the
left edge, VDDA and VSS on the bottom edge, and VDDA reaches the driver row from both ends.

![Power stage](power_stage_layout.png)

![Slope comparator](slope_comparator_layout.png)

![Switch driver](switch_driver_layout.png)

![Rail switch](rail_switch_layout.png)

![Analog mux](analog_mux_layout.png)

The comparator's high-gain node OUTA carries 8.9 fF of wiring, over the 8 fF aimed at, because
about 4.4 fF of it lies inside the pair and second-stage devices themselves.

## Making the figures

`make test` runs every configuration. `make plots` redraws `rise.png`, `trim.png`,
`regulate.png` and `turnon.png` with gnuplot from the last run folder of the rectifier
(`scripts/datasheet_plots.tcl`), and `make pictures` draws the layout pictures with
`scripts/layout_png.py`.
