# Design notes

Each entry is a design failure met while building the macro, with its cause and its fix. A figure
names the bench and corner that printed it.

## Reference loop without compensation

The first cut of `vt_reference` had a phase margin of 35 to 44 degrees, with unity gain near
45 MHz (`stability`, all three corners). The high-impedance node of the loop had nothing but
device capacitance on it. A 0.8 pF MIM capacitor on that node moved the unity-gain point down to
1.75 MHz, and the margin is now 85 to 86 degrees.

## Tap string top left floating

`tap_string` has TOP and TAP5 as separate ports. In xschem a wire between two pins with different
labels does not join them, so TOP floated and the string drew no current. A 0.9 kOhm feed resistor
now joins TOP to TAP5. It drops about 5 mV, and TAP5 stays the sense point.

## Rail switch carried by a native NMOS

The plan had the PMOS carry rails 4 and 5, where body effect leaves the thick-oxide NMOS little
overdrive. The kit's models disagree with that plan in two ways. The 5 V NMOS collapses at the slow
corner on the top rails (626 kOhm um at 1.83 V against 10.3 kOhm um at tt), and the PMOS is five
to nine times worse per um than the NMOS and worse per pC of gate charge. A native
`nfet_05v0_nvt` now carries all five rails at 6.3 to 7.9 kOhm um on every rail and corner, and a
small PMOS adds about 10 % at the slow corner. The switch reaches 2.0 to 2.9 Ohm with 11 to 18 pC
of gate charge a cycle, where the plan expected 45 to 60 pC for 5 Ohm.

## Slope front end fed from the moving bias node

The first predictive front end took its static current from the Bazes bias node. That node moves
during a decision, and the static current at the resistor node followed it at once while the
mirrored copy lagged behind the capacitor node. The comparison level moved by 40 mV at the slow
corner and the delay stretched to 100 ns. The front end is now a push-pull pair whose static
currents cancel by construction, so only C dV/dt reaches the resistor.

## Slope front end too slow to settle

Two long diode-connected devices across VDDA formed the first capacitor node. They sat in strong
inversion with about 1.7 uS and a 380 ns time constant, and a 66 mV mux step took more than 2 us to
settle, longer than the rail handover allows. The push-pull input now runs in weak inversion from a
separate bias branch, and a step settles to 1 mV in 0.3 to 0.5 us.

## Output inverter leaking at high common mode

A plain inverter after the amplifier saw the amplifier's low level rise with common mode, to
0.77 V at the fast corner and 1.95 V of input. It leaked 4.7 uA and the supply current moved by
14.7 % over the sweep. A common-source stage with a current-source load tripped too close to that
low level and fired 95 ns early. The second stage is now a comparator whose threshold is the bias
node itself, so its switching point follows the amplifier's balance point.

## Slope comparator offset

With small followers and input pairs the comparator's offset sigma was 7.7 mV. Larger followers,
pairs and front-end mirrors brought it to 3.2 mV (30 samples at tt, development bench).

## Native pair in triode at 1.95 V and 3.0 V

At ff, 70 C and sf, 0 C, both with VDDA at 3.0 V, the native NMOS pair's source rose to within 20 to
60 mV of the bias node at 1.95 V of input. The pair went into triode, its gain fell to 0.6, and the
residual timing reached +68 ns and +153 ns. A larger follower shift (W/L of 1/8) and a 6/6 native
pair fixed it. Raising the bias node by reweighting the tails was tried first and reverted,
because it put the NMOS tail into triode at 1.45 V.

## StrongARM offset read with no mismatch

The first offset runs read 12 to 18 mV with mismatch off. Two causes acted together. Trapezoidal
integration at 20 ns steps rang the latch nodes and faked decisions, and a NAND set-reset latch
loaded the two comparator outputs differently depending on the state it held, with a strong tail
behind them. The offset bench now uses gear integration, equal inverter buffers drive a NOR latch,
and the tail is weak. Which of the two carried the offset was not separated.

## StrongARM kickback on the tap

With 39 kOhm and 3 pF on INN, the tap dipped 5 mV by the decision and 14 mV after it, which gave a
systematic offset of -4.4 mV (-4.8 mV mean over 30 samples). A weaker tail made it worse (-13 to
-19 mV). Two 4 fF MIM neutralising capacitors from CLKA to the inputs cancel the kick at the moment
of decision. With mismatch off the offset is now within 2.5 mV at six corners.

## Level shifter coming up high

With only its keeper, `level_up` came up with OUT high on a 100 ns VDDA ramp, because the keeper's
own gate capacitance pulled the opposite node low. Two 32 fF MIM capacitors (one node to VDDA, the
other to VSS) now set the power-up state for ramps from 100 ns to 1 ms.

## Driver net names clashing with ports

The first `switch_driver` drew 125 uA idle. An internal net named `charge` was the port CHARGE,
because SPICE names are case-insensitive, so an inverter fought its own input. The internal nets
are now `charge_hv` and `reset_hv`.

## Latch held metastable by the bench

Gear integration with large steps can hold a balanced latch in its metastable state. The offset
ramp now runs a quarter step off the tap, and the threshold is taken halfway between two clock
edges, which keeps the reading within 0.5 mV.

## Whole-macro run too slow, then wrong

The first regulation run used trapezoidal integration and had not reached 96 us after 25 minutes
of CPU. A 4 us slice took 342 s. Second-order gear with device bypass brought the slice to 38 s,
but the rails then missed their windows (4 of 5 in window at tt), and first-order gear missed them
too (2 of 5). In both runs the logic lost its one-hot watch: it went to no rail at all, or to two
rails at once. A single `sky130_fd_sc_hd__dfrtp_1` in a bench of its own never captured its D
input under second-order gear with 20 ns steps, and the logic with its inputs changing 3 ns after
each clock edge diverged from a trapezoidal run under first-order gear and under gear with a
relative tolerance of 1e-4 or 3e-4. Only trapezoidal integration (with or without device bypass)
matched.

The slow trapezoidal run came from the bench, not the macro. The coil was started at its negative
peak by two ideal switches, one in series with the winding and one precharging the tuning
capacitor, and those switches cost 23 Newton iterations a step. Without them a 1.5 us slice took
225 steps and 20 s instead of 2,407 steps and 94 s. The tank is now started by a 20.4 nC pulse
into the tuning capacitor in the first 12 ns.

With the switches gone, the trapezoidal run was fast but still lost the watch (1 of 5 rails in
window at tt). The fire synchroniser shifted two stages on one clock edge: the first stage's
output fell 0.4 ns before the buffered clock even rose, and the storage nodes rang with
alternating sign from step to step. The kit's plain cell netlists carry no junction areas and no
wire capacitance, so those nodes have time constants of picoseconds, far below any step the
macro run can afford, and trapezoidal integration rings on them instead of damping them. The
kit cells of the logic are now simulated from their extracted layouts (`parasitics = "c"` in the
configuration), and the synchroniser then shifts one stage an edge. The logic also gets a clock
buffer (`sky130_fd_sc_hd__clkbuf_4`) at synthesis so that every flop sees one sharp edge rather
than the pin's 2 ns ramp, and a test checks that each kit cell of the synthesised netlist has
its extracted entry.

## Rail 4 skipped after a dip of fire

With the logic simulated correctly, rail 4 was still never charged at tt (4 of 5 rails in window,
rail 4 at -79.8 mV, `regulate` at tt). The watch moved from rail 3 to rail 4 at 21.25 us, about
3 us after the rail 3 crossing, and on to rail 5 at 23.25 us, so rail 4 was watched only while
the coil was falling. The coil comparator's output dips for a few nanoseconds when a switch
closes, because the coil's slope, and with it the predicted crossing, drops as the 47 nF rail is
connected. One synchroniser sample caught the dip and the logic loaded a new watch as if the coil
cycle had ended. `rail_select` now takes a fall of fire only when two samples agree, which keeps
the load within three clock periods of a real fall. The logic case "a dip of fire does not load
twice" fails on the old logic and passes on the new.

The same dip is the likely cause of short visits at the fast corner. In `turnon` at fast, rails
2, 4 and 5 took under 1 pJ a visit against 33 pJ for rail 3, and in one traced visit the
driver's arm latch lost its state about 15 ns after the switch closed, while FIRE dipped to
3.43 V and STOP stayed low. The cause inside the driver is not found yet. `regulate` at fast
gave 1 of 5 rails in window before the fire filter (rail low -72.0 mV) and 0 of 5 after it (rail
low -75.5 mV), against 5 of 5 at tt and slow, so the rail window and function rows stay open at
the fast corner. No fix has been tried on the driver yet.

## Trim search deck needs both cells

The trim search first failed with "unknown subckt tap_string", because its configuration entry
listed only `vt_reference`. The entry now lists both cells, and the bench stops with a message
saying so if one is missing.

## ngspice control-language traps

- `v(a,b)` is not a vector in `meas ... find`, so the first `turnon` deck failed with "no such
  vector". The difference is now made with `let` first.
- `shell` lines lose their quotes and backslashes, and `echo` splits words at commas. The loop
  break of `stability` writes its sed script with `echo` lines for that reason.
- A parameter such as `vdd` and any node left out of `save` are not reachable inside `.control`.
  The first `startup` and trim-search decks failed on both.
- `.param` values are not visible in `.control` (`.csparam` makes them so), and a `meas` result
  is lost after the next analysis unless it is kept with `set`.
- A control vector that shares a node's name (`level`) is replaced by the node's data after
  `tran`, and `current` and `error` fail as vector names.

## Slope comparator layout, first DRC run

The first GDS from `layout/slope_comparator.tcl` matched its schematic at once but failed DRC
(`signoff run signoff/slope_comparator.toml --only drc,lvs`) on four rules.

| Rule | Markers | Cause | Fix |
|---|---|---|---|
| hvi.1 (KLayout) | 8 | The kit's substrate guard ring has a 0.17 um tap. Where no device came close to the ring, the tap's own thick-oxide strip was 0.54 um wide, under the 0.6 um minimum. | The ring's diffusion is widened to 0.41 um before the kit's ring is drawn over it. |
| met1.2 (Magic, KLayout) | 164, 70 | A via placed 0.15 um from the end of a turned unit's gate bar came within 0.11 um of the diffusion strip's metal. | The via sits 0.3 um from the end. |
| met3.6 (Magic, KLayout) | 132, 44 | The metal 3 island of each PMOS via stack was about 0.14 um², under 0.24 um². | Each stack gets a 0.42 by 0.6 um metal 3 pad. |
| capm.11, capm.2b_a | 5, 1 | The AC trunk ended 0.95 um from the capacitor's bottom plate, which needs 1.34 um from unrelated metal 3. | The AC via to metal 4 is 2.2 um from the plate. |

## Extracted slope comparator fires later

The drawn comparator meets its residual timing row, but extraction moved the figure late by about
30 ns (`cmsweep`, `signoff run signoff/slope_comparator.toml`, C-only extraction against `signoff
sim signoff/slope_comparator.toml cmsweep --corner tt --schematic`).

| Corner | Schematic, ns | Extracted, ns |
|---|---|---|
| tt | -17.6 | 13.9 |
| slow | -23.1 | 10.9 |
| fast | -7.2 | 24.2 |

With the extracted deck run on its own at tt and 1.66 V, the delay went from 9.0 ns to -15.4 ns
with every capacitor removed. Removing only the capacitors on one net moved it by -16.6 ns for
OUTA, -10.8 ns for OUTB, -9.9 ns for DCS and less than 3.5 ns for any other net. OUTA carries
21 fF, mostly to DCS, PS, VSS and BIAS, at the amplifier's slow output. A channel with the
amplifier's inputs placed apart from its outputs and a 1.0 um trunk pitch moved the figure by
less than 0.1 ns, so it was not kept. The fast corner keeps 16 ns of the ±40 ns budget.

## Turn-on replica of the wrong device

`turnon` took each switch's turn-on point from a diode-connected `nfet_g5v0d10v5`, while every
rail switch is a native `nfet_05v0_nvt`. At rail 5 the old replica put the turn-on gate voltage
at 2.90 V at tt, 2.99 V at slow and 2.78 V at fast, against 2.20, 2.26 and 2.13 V for the
switch's own device (DC deck of both replicas in `build/scratch`, schematic models), so the
turn-on instant was read late. Each replica is now one finger of the switch (10/0.9 native) at
0.1 uA a square, with its source at the rail voltage and its body on VSS as in the switch. Its
current comes from ground, so it loads no supply and holds while VDDA is still low.

## Rail PMOS halves draining the rails with VDDA last

A PMOS with its well on VDDA sat beside the native NMOS of every rail switch and every mux input.
When VDDA comes up after the coil and VMID, those wells are forward-biased from the rails. The
review of the first cut saw rail 5 fall from 1.830 to 1.370 V at tt, with 70 mA out of it and
156 mA into VDDA, while the old `powerup` deck looked only after 5 us and passed. The PMOS halves
of `rail_switch` and of both `analog_mux` instances are removed, with the driver's GP buffer
chain and SELB output. The native NMOS grew from 2600/0.9 to 2800/0.9 (280 fingers) to win the
on-resistance back. A DC deck of the switch alone, gate at VDDA and source at each nominal rail
voltage, gives the figures below (schematic models, `build/scratch`).

| Corner | On-resistance, rails 1 to 5 | Gate charge a cycle |
|---|---|---|
| tt | 1.97 to 2.39 Ohm | 12.6 to 14.3 pC |
| slow | 2.24 to 2.96 Ohm | 9.8 to 11.5 pC |
| fast | 1.93 to 2.23 Ohm | 15.6 to 17.3 pC |

`powerup` now reads from t = 0 of a 10 us VDDA ramp, with VDDL, VMID and the coil live. No rail
loses more than its sink beyond a few microvolts, and no switch gate passes its own threshold.
The current into VDDA is the reference's: with VDDA at 0 V, VMID feeds the tap string and the
forward-biased well of the reference's PMOS at its top (at fast, an operating point with the
reference on a supply of its own carried all of it).

| Figure (`powerup`) | tt | slow | fast |
|---|---|---|---|
| Droop beyond the sinks, uV | 4.9 | 5.2 | 5.7 |
| Current into VDDA, uA | 9.6 | 8.1 | 12.2 |
| Gates past threshold | 0 | 0 | 0 |

## Driver left enabled without VDDL

The RST_N, CHARGE and WATCH shifters of `switch_driver` were latches whose pull-downs are driven
from VDDL. With VDDL gone, all three inputs sit at 0 V, neither pull-down of a latch conducts,
and leakage keeps the last state. In `safety` with the first cut's latches (GP chain removed,
`signoff sim` on a copy of the configuration pointing at that netlist), removing VDDL 50 ns into
a rail 5 visit left the switch closed for 710, 744 and 676 ns at tt, slow and fast, until the
visit ended by itself, and the switch closed again at a later crossing at tt and slow.

The RST_N input is now a ratioed stage on VDDA. A long PMOS (0.42/16) with its gate on RST_N
pulls the reset node up, and two long NMOS in series (0.42/4, gates on RST_N and VDDL) pull it
down. A low RST_N or a missing VDDL lets the pull-up win, so the driver is held in reset by a
driven node, whatever the CHARGE and WATCH latches hold. The stage replaces the seven devices
and two capacitors of the old reset latch, and it draws 0.07, 0.15 and 0.27 uA from VDDA at
slow, tt and fast while RST_N is high (a driver alone in `build/scratch`, from a transient).
With RST_N following VDDL, reset is asserted once VDDL falls below 1.20, 1.26 and 1.31 V at
slow, tt and fast. With VDDL absent the driver comes up in reset, with GN under 11 mV and SEL
and the shifted CHARGE low, for VDDA ramps of 100 ns to 1 ms at all three corners and FIRE held
high.

`safety` now asserts RST_N 50 ns after the rail 5 switch passes its threshold and times the
fall at VDDL/2. It also removes VDDL 50 ns into the visit, and in a third run lowers VDDL to
1.0 V and then asserts RST_N. The first cut's latches passed that third case in this bench
(no closure at any corner).

| Figure (`safety`) | tt | slow | fast |
|---|---|---|---|
| Reset to switch open, ns | 7.5 | 8.8 | 8.3 |
| VDDL fall to switch open, ns | 50.6 | 50.6 | 51.4 |
| Closures after VDDL is removed | 0 | 0 | 0 |
| Closures at VDDL = 1.0 V with RST_N low | 0 | 0 | 0 |

The figures in both tables come from `signoff sim CONFIG BENCH --corner C` with
`slope_comparator` extracted from its layout and every other block from its schematic. Both
decks run at a 5 ns maximum step. At 2.5 ns every time above moved by less than 1 ns, the
droop by less than 1 uV, the current into VDDA not at all, and no count changed, at all three
corners. A 10 ns step moved the VDDL case by 3.3 ns at fast. `safety` takes 77 to 85 s of CPU a
corner and `powerup` 28 s.

## Switch driver layout

`layout/switch_driver.tcl` draws the driver as the comparator is drawn, in two rows of guarded
groups with a channel of metal 3 trunks between them. Its first GDS gave no DRC error in either
deck and matched the schematic (63 devices and 10 ports, `signoff run
signoff/switch_driver.toml --only drc,lvs`), so no layout fault cost time. Extraction adds
507 fF of wiring capacitance. The table compares the driver's own row on both views (`signoff
sim signoff/switch_driver.toml drvdelay --corner CORNER`, with `--schematic` for the first
column of each pair). The switch threshold at the top rail is 2.20, 2.26 and 2.13 V at tt, slow
and fast.

| Corner | Closing, schematic, ns | Closing, extracted, ns | Opening, schematic, ns | Opening, extracted, ns |
|---|---|---|---|---|
| tt | 1.72 | 2.25 | 2.45 | 3.76 |
| slow | 2.20 | 2.86 | 2.24 | 3.78 |
| fast | 1.44 | 1.92 | 2.74 | 3.92 |

A 0.05 ns maximum step moved the extracted figures at tt by less than 0.005 ns. With the drawn
driver in all five places, `turnon` at tt (`signoff sim` on a copy of `signoff/rectifier.toml`)
gives a worst turn-on error of 8.06 mV against 6.74 mV with the driver's schematic, and its CPU
time grows from 4.5 to 6.5 minutes.
## Supply current ringing read as a late start

The first `startup` deck with a 1 ms ramp and forced bias states read 10.0 us for the comparator
held with its bias node at VDDA at the slow corner, exactly when the fast ramp of another instance
ended. The node voltages had settled after 1.8 us. Trapezoidal integration left the supply current
alternating between 10.05 and 10.70 uA from step to step, and the breakpoint at 10 us restarted
the integration and ended the ringing, so the 2 % band was left only then. The deck now
integrates with gear, and the held comparator settles in 0.33 to 2.7 us (`signoff sim
signoff/rectifier.toml startup --corner slow`). Halving the maximum step from 40 to 20 ns left
`bias_settle_us` at 6.3487 us and `ref_settle_us` at 3.50726 us at slow.

## Drawn comparator late at the passives-low crossing

With its layout extracted, the slope comparator fired about 30 ns later than its schematic, and
the crossing of slow transistors with low resistors and capacitors (ss, 3.0 V, 0 C) then missed
the residual timing row at +41.9 ns (`make crossings`, `cmsweep`), while the opposite crossing
(ff, 3.6 V, 70 C, passives high) read -23.8 ns. The prediction time k·R·C follows the passives,
and the amplifier's own delay follows the transistors, so these two crossings bound the spread.
R1 went from 100 to 120 kOhm, which gave +32.7 and -41.3 ns, and then to 110 kOhm, which centres
the two at +36.8 and -33.3 ns (`signoff run signoff/slope_comparator.toml`, extracted). Both
crossings are now corners of `signoff/slope_comparator.toml`, so the row holds there on every
run. At the signed-off corners the residual is +6.8, -7.8 and +18.7 ns at tt, slow and fast.
