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
integrates with gear, and the held comparators settle in 0.25 to 1.9 us over the three
corners (`signoff run signoff/rectifier.toml`, the `settle_vamp*` lines of each startup
run.log). Halving the maximum step from 40 to 20 ns at slow, on
the final circuit, left `bias_settle_us` at 6.3355 us and moved `ref_settle_us` from 3.5047 to
3.5079 us (`signoff sim` at slow on the deck and on a copy with the step halved).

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

## Rail visits lost to the time step

The first cut lost rail visits at the fast corner, in `turnon` at a 10 ns maximum step and in
`regulate` at 20 ns. In the first cut's `turnon` at fast, FIRE rose to 3.81 V, above the 3.6 V
VDDA, just after switch 2 closed. The driver's arm latch fell, and rails 2, 4 and 5 took 0.047,
0.081 and 0.019 nC in their visits. The circuit was not at fault. The same run folder with
`.options trtol=1` added and nothing else changed kept FIRE at 3.67 V, and the same rails took
1.78, 1.89 and 1.93 nC (`ngspice -b run.sp` in a copy of the folder that `signoff sim
signoff/rectifier.toml turnon --corner fast` wrote for the first cut, 48 and 57 s of CPU). At
ngspice's default truncation-error tolerance (trtol = 7) the step grows until trapezoidal
integration rings on nodes whose time constants lie far below it, and that ringing flipped the
latch. The short visits at fast that the note on the dip of fire put down to that dip came from
the same cause.

The whole-macro decks (`regulate`, `turnon`, `antiphase`) now run trapezoidal integration with
trtol = 1, an 8 ns maximum step, KLU and the default tolerances. Note that ngspice sets trtol to 1
by itself wherever an XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices" in
run.log), so `regulate` and `antiphase`, whose logic runs through d_cosim, get it in any case.
`turnon` has no such device and sets it in its options.

## Time-step study of the whole-macro benches

Each row below was run with `signoff sim signoff/rectifier.toml BENCH --corner CORNER --at
max_step=STEP`, with the coil comparator extracted from its layout and, apart from the tt and
slow `turnon` rows, every other block from its schematic. A setting counts as converged when
halving its step moves the turn-on error by less than 2 mV, the lowest and highest rail by less
than 3 mV and the quiescent power by less than 2 %, and leaves the count of rails in window as it
was. With trtol = 1 the step is set by the
truncation error far more than by the maximum, so no `regulate` figure moved by more than
0.1 mV from 16 ns down to 1 ns, while the CPU time grew threefold.

| Corner | Maximum step, ns | Lowest rail, mV | Highest rail, mV | Rails in window | Quiescent power, uW | CPU, s |
|---|---|---|---|---|---|---|
| fast | 16 | -31.87 | 43.68 | 5 | 258.02 | 463 |
| fast | 8 | -31.79 | 43.70 | 5 | 257.95 | 487 |
| fast | 4 | -31.84 | 43.76 | 5 | 257.91 | 675 |
| fast | 2 | -31.85 | 43.76 | 5 | 257.89 | 941 |
| tt | 8 | -33.85 | 42.50 | 5 | 169.30 | 487 |
| tt | 4 | -33.83 | 42.45 | 5 | 169.28 | 593 |
| tt | 2 | -33.84 | 42.47 | 5 | 169.27 | 870 |
| tt | 1 | -33.85 | 42.46 | 5 | 169.26 | 1497 |
| slow | 8 | -30.65 | 43.69 | 5 | 100.60 | 463 |
| slow | 4 | -30.66 | 43.69 | 5 | 100.63 | 675 |
| slow | 2 | -30.75 | 43.68 | 5 | 100.64 | 911 |

In `turnon` at fast the worst error stayed within 2 mV at trtol = 7 as well, but single rails
moved by up to 3 mV from one step to the next (rail 3 read 7.77, 9.39 and 10.99 mV at 8, 4 and
2 ns). At trtol = 1 every rail stayed within 0.3 mV of the 0.5 ns run from 16 ns down. The
trtol = 7 rows are the deck before trtol was set. The trtol = 1 rows at fast are the 8 ns run
folder with `.options klu trtol=1` and the step edited, run with `ngspice -b run.sp`, and the tt
and slow rows are the deck as it stands, with the switch driver extracted from its layout.

| Corner | trtol | Maximum step, ns | Worst error, mV | Rail 3 error, mV | Smallest visit, nC | CPU, s |
|---|---|---|---|---|---|---|
| fast | 7 | 8 | 12.95 | 7.77 | 2.127 | 47 |
| fast | 7 | 4 | 12.87 | 9.39 | 2.134 | 78 |
| fast | 7 | 2 | 12.37 | 10.99 | 2.123 | 131 |
| fast | 7 | 1 | 12.48 | 10.77 | 2.133 | 286 |
| fast | 7 | 0.5 | 12.85 | 10.85 | 2.137 | 518 |
| fast | 1 | 16 | 12.72 | 10.57 | 2.133 | 48 |
| fast | 1 | 8 | 12.74 | 10.76 | 2.137 | 66 |
| fast | 1 | 4 | 12.86 | 10.87 | 2.138 | 98 |
| fast | 1 | 2 | 12.82 | 10.84 | 2.137 | 145 |
| tt | 1 | 8 | 3.82 | 1.91 | 2.153 | 76 |
| tt | 1 | 4 | 3.93 | 2.05 | 2.154 | 109 |
| slow | 1 | 8 | -1.64 | -0.89 | 2.339 | 76 |
| slow | 1 | 4 | -1.52 | -0.82 | 2.339 | 106 |

The other integration controls were tried on `regulate` at fast with an 8 ns step, each by
editing the `.options` line of that run folder and running `ngspice -b run.sp` in the copy.

| Setting | Lowest rail, mV | Highest rail, mV | Rails in window | Quiescent power, uW | CPU, s |
|---|---|---|---|---|---|
| as chosen: trapezoidal, trtol 1, KLU, default tolerances | -31.79 | 43.70 | 5 | 257.95 | 487 |
| reltol = 1e-4 | -31.79 | 43.67 | 5 | 257.88 | 916 |
| bypass = 1 | -31.74 | 43.75 | 5 | 257.96 | 403 |
| bypass = 1, abstol = 1e-10, vntol = 1e-5, chgtol = 1e-14 (the first cut's) | -28.28 | 44.14 | 5 | 257.51 | 284 |
| method = gear | -31.76 | 43.57 | 5 | 257.79 | 615 |
| Sparse 1.3 in place of KLU | -31.77 | 43.69 | 5 | 257.95 | 577 |
| logic as extracted kit cells in place of d_cosim | -28.80 | 39.71 | 5 | 259.23 | 1349 |

A tighter reltol moved nothing and doubled the CPU time. The first cut's loosened tolerances
moved the lowest rail by 3.5 mV, beyond the bound, so they are gone. Device bypass moved no
figure by more than 0.05 mV and saved 17 %, but it is left off, because it trades accuracy for
time and the deck fits its budget without it. Gear integration was slower and no closer. KLU
gave the same figures 1.19 times faster than Sparse 1.3.

With the drawn switch driver and the recentred comparator that followed the study, the chosen
settings give the figures below (`signoff sim signoff/rectifier.toml BENCH --corner CORNER`).
At fast, `regulate` at a 4 ns step read -44.56 and 63.18 mV and 259.01 uW, and `turnon` 10.53 mV,
so the 8 ns step still holds. Rail 1 sets the lowest figure and rail 5 the highest at every
corner.

| Corner | Lowest rail, mV | Highest rail, mV | Rails in window | Quiescent power, uW | `regulate` CPU, s | Turn-on error, mV | Smallest visit, nC | `turnon` CPU, s |
|---|---|---|---|---|---|---|---|---|
| tt | -46.73 | 62.29 | 5 | 170.27 | 594 | 3.82 | 2.153 | 90 |
| slow | -43.16 | 63.60 | 5 | 101.44 | 640 | -1.64 | 2.339 | 73 |
| fast | -44.59 | 63.23 | 5 | 259.04 | 573 | 10.44 | 2.132 | 61 |

`regulate` takes about 10 minutes of CPU a corner and `turnon` 1 to 1.5 minutes, so the two
benches take about 34 CPU-minutes of a CI run at three corners. The rail figures in this table were set by tap glitches that the next sections describe and
that a later change to the driver removed.

## Logic through d_cosim in the whole-macro benches

The first cut simulated `rail_select` in `regulate` as synthesised kit cells from their extracted
layouts. Those flip-flops take or lose state off the clock edge unless the step is fine, and the
gate netlist costs more CPU than the budget allows. At fast with trtol = 1 and an 8 ns step it
kept every rail in window (last row of the controls table), but took 1349 s against 487 s with
the logic in Icarus.

The whole-macro decks now run `rtl/rail_select.sv` itself in Icarus through ngspice's d_cosim
(`simulation="ivlng"`), and its flip-flops are timed by the flow's slow and fast analysis
instead. `make logic` compiles it with `iverilog -g2012` behind the wrapper
`benches/rail_select_cosim.sv`, which bundles the ports into one input vector {clk, reset, fire,
low[4:0]} and one output vector {watch[4:0], charge}. The first node of each d_cosim port list is
the vector's highest bit. The wrapper is the first source, so that its `timescale` reaches
`rail_select`. In `spice/rectifier.spice` an adc_bridge with its threshold at half of VDDL reads
CLK, RST_N, FIRE_L and LOW1 to LOW5, and a dac_bridge drives each of WATCH1 to WATCH5 and CHARGE
through a `sky130_fd_sc_hd__buf_2` simulated from its extracted layout.

Note these points when you change the logic or its bench:

- The reset enters the wrapper inverted. d_cosim sets every input to 0 at the start and passes on
  only changes, so an RST_N held low from time zero would give the flip-flops no edge, and they
  would stay unknown until the first clock. Inverted, the reset rises on the first step.
- The bridges and buffers put about 2 ns between a CLK edge and the outputs.
- The logic's own supply current is not simulated. In the gate-level run at fast, VDDL gave
  1.38 uW, against 0.10 uW for the buffers and shifters with d_cosim, so `quiescent_uw` reads
  about 1.3 uW low.

A `regulate` run at fast with WATCH1 to WATCH5, CHARGE and the switch gates saved (the 8 ns run
folder with those nets added to `save`) showed watch one-hot at every step after the first
nanosecond, apart from the single step of each handover. It moved from rail 1 through rails 2,
3, 4 and 5 and back to rail 1 every 8 or 9 us, with charge set at the first load (8.25 us) and
cleared at 89.25 us, when no rail was below its tap, while watch stayed on rail 1. Every switch
closed twice in the 12 cycles.

## Start state of the whole-macro benches

The first cut started its whole-macro decks from whatever operating point ngspice found, with the
rails 30 mV below the taps of tt at every corner. At fast that left rail 5 only 22.7 mV below its
own tap (1.8227 V), and the review of the first cut found the fast `regulate` starting from a
gmin-stepped solution that drew 0.41 A from VDDA.

Every whole-macro deck now starts from a defined state:

- RST_N is held low for the first 0.5 us (`turnon`) or 1 us (`regulate`, `antiphase`). That forces
  every latch of the switch drivers, so they need no initial condition.
- The StrongARM output latches, which hold either state while CLKA is low, get `.ic` values on the
  side their rail starts on.
- Each rail starts at a set offset from its own tap at the corner and trim code: 30 mV below in
  `regulate` and `turnon`, and in `antiphase` 10 mV above for rails 1 to 4 and 30 mV below for
  rail 5.

The taps come from the run itself. Each deck's control section includes
`benches/include/start.spice`, which writes a deck of the reference alone at trim code 4
(`benches/include/taps.spice`) under the run's own header of models, corner parameters and cells,
takes its operating point, returns to the bench and sets the `rail_startK` parameters of the
rails' `.ic` lines with `alterparam` and `reset`. Each deck prints every rail minus its tap at
time zero (`start_offsetK_mv`) and the largest current from VDDA or VDDL in the first 100 ns
(`start_current_ma`). The rows `regulate_start_current` (5 mA) and `turnon_start_current` (1 mA)
hold that current well above a sane start and far below one that draws amperes.

| Bench | Corner | Start offsets, mV | Start current, mA | VDDA at the initial solution, uA |
|---|---|---|---|---|
| regulate | tt | -30.05 to -30.06 | 0.447 | 48 |
| regulate | slow | -30.05 to -30.06 | 0.317 | 31 |
| regulate | fast | -30.05 | 0.570 | 66 |
| turnon | tt | -29.61 to -29.97 | 0.068 | 46 |
| turnon | slow | -29.61 to -29.96 | 0.049 | 29 |
| turnon | fast | -29.71 to -29.98 | 0.083 | 65 |

In `turnon` the taps at time zero sit up to 0.4 mV below those of the reference alone, in
proportion to the tap number, so the rails start 29.6 to 30.0 mV below them. Tap 5 feeds the rail
comparator's DC input there, and a few nanoamperes drawn at the top of the string would do this.
With the drawn switch driver, ngspice still reaches each initial solution by dynamic gmin
stepping, but that solution has every switch open, every LOW set and both comparators biased,
and draws the tens of microamperes listed above.

## Window figures set by tap glitches at each handover

With the drawn switch driver, `regulate` reads its lowest and highest rail against the tap 13 and
20 mV further out than before (table above), and the rails are not the cause. In the fast run
with the rails, taps and gates saved (a copy of its run folder with those nets added to `save`),
both figures fall 5 ns after the handover from rail 5 to rail 1 at 80.25 us. There TAP1 rose by
37.8 mV towards TAP5 and TAP5 fell by 49.2 mV, with TAP4 and TAP3 pulled down by 24.3 and
13.1 mV, which gives the lowest figure (rail 1, -44.6 mV) and the highest (rail 5, 63.2 mV). At
the other handovers the taps dip by up to 20 mV for a few tens of nanoseconds.
Against the settled taps the rails stay between -11.4 and +18.9 mV over the last five cycles.
The pattern points at both tap mux inputs conducting for a moment while one SEL falls and the
next rises. The window rows still hold at every corner, with at least 13 mV of margin.

The cause was in `switch_driver`. A rising WATCH pulls the shifter's node down through a 4 um
NMOS, and SEL rose at once through a 3/0.5 PMOS, while a falling WATCH must wait for the
shifter's 0.5/1 load to pull that node up before SEL falls. At the 5-to-1 handover of `turnon`
at tt, SEL1 passed 1.7 V at 904.5 ns and SEL5 only at 910 ns, and in those 6 ns the two tap mux
switches joined TAP5 and TAP1, which moved by -45 and +48 mV and took more than 300 ns to come
back. The SEL inverter's pull-up is now a 0.42/8 PMOS, so SEL rises in about 15 ns and the old
rail's switch opens first, 8.4, 11.7 and 7.2 ns ahead at tt, slow and fast. TAP1 now moves by
+6 to +7 mV (the new SEL's gate charge) and TAP5 by -0.8 to -2.1 mV at the three corners. Each
figure comes from a copy of the `turnon` run folder of `signoff run signoff/rectifier.toml`,
cut to 2.2 us, with the taps and both SEL nets written out and the driver's device edited in
its extracted netlist, run with `ngspice -b run.sp`. The drawn driver passes DRC and LVS with
the new device (`signoff run signoff/switch_driver.toml`), and its delay from FIRE moved by
under 0.05 ns, to 2.29, 2.90 and 1.95 ns at tt, slow and fast. With the new driver, `signoff run signoff/rectifier.toml` reads the lowest rail against its
tap at -13.9, -15.0 and -17.5 mV and the highest at 27.6, 28.3 and 30.9 mV at tt, slow and fast,
against -46.7 to -43.2 and 62.3 to 63.6 mV before. On this final circuit, halving the maximum step to 4 ns
(`signoff sim signoff/rectifier.toml BENCH --corner C --at max_step=4e-9`) gave -13.85 and
27.56 mV and 170.33 uW for `regulate` at tt, and 10.58 mV and 2.140 nC for `turnon` at fast,
against -13.88, 27.57, 170.34, 10.47 and 2.140 at 8 ns.

## Coil dropout with the EMF returning in antiphase

`signoff sim signoff/rectifier.toml antiphase --corner tt`, the bench behind `make antiphase`,
was run once on the settings above (780 s of CPU). The EMF runs for three coil cycles, stops
for four and returns inverted at 56 us. Rails 1 to 4 start 10 mV above their taps and rail 5
30 mV below. The table gives COIL minus RAIL at every rising gate midpoint (GN past VDDA/2).

| Rail | Gate midpoint, us | COIL minus RAIL, mV |
|---|---|---|
| 5 | 10.52 | -0.35 |
| 1 | 26.24 | 3.49 |
| 2 | 34.46 | 4.13 |
| 3 | 42.75 | 4.43 |
| 4 | 51.22 | 4.48 |
| 2 | 86.41 | 6.45 |
| 3 | 94.81 | 5.79 |
| 4 | 102.98 | 5.05 |
| 5 | 111.14 | 4.26 |
| 1 | 118.22 | 7.81 |

The tank rings on through the dropout, its peak falling from 0.72 V to 0.38 V by 56 us, so rails
1 to 4 were served as they drooped below their taps. At 56.25 us the logic loaded rail 5 with
charge set, just as the inverted EMF pulled the swing down to between 0.12 and 0.27 V, below
rail 5, so no crossing came. The watchdog moved watch to rail 1 at 72.25 us with charge low, and
no switch closed while the coil crossed rail 1. The next normal load, at 83.25 us, took rail 2
with charge set. No switch closed with the coil above its rail by more than 7.8 mV
(`antiphase_worst_mv`), and none by more than the 40 mV of the turn-on row
(`antiphase_wide_closings` = 0). The watch and charge sequence comes from a copy of the run folder
with those nets added to `save`.

## Rail 1 starved while rail 5 was out of reach

The round robin of `rail_select` took its next rail from watch (design review R17). With rail 5
below its tap and the coil peaking below it, each round loaded rail 5 with charge set, the
watchdog moved watch on to rail 1 with charge low two coil periods later, and the next load
searched from rail 2 onward. Rail 1 was never chosen. A watch of 00000 also stayed at 00000,
because the watchdog's rotation of no rail is still no rail, and it left only at the next load.
The logic bench shows both on the old logic (`tclsh benches/logic/run.tcl` on a copy of the
project with the previous `rtl/rail_select.sv`, real-number model on the design-target
parameters, no corner). With the coil peaking at 0.293 V and rail 5 held at 0.315 V, rails 1 to
5 closed 0, 6, 6, 7 and 0 times in 40 coil cycles. An upset to 00000 during a coil dropout was
still there 8 clocks later, an upset to 11111 closed all five switches at the next crossing, and
the bench counted 24 failures.

`rail_select` now keeps a served register, which holds the last rail whose turn ended with
charge set. A turn ends at a fall of fire or at the watchdog, so a rail that the coil cannot
reach passes its turn on. The next load takes the first low rail after the served one. Turns
that the watchdog gives with charge low do not count, and a long dropout leaves the round where
it was. Reset sets served to rail 5, so that the first round after reset starts at rail 1,
which reset leaves watched with charge low. A watch that is not one-hot goes back to rail 1
with charge low at the next clock edge, and served keeps its rail, so the upset rail gets its
turn again. The same run on the new logic closes rails 1 to 5 5, 4, 4, 4 and 0 times, every
upset returns in one clock, and the bench prints `failures = 0` and `checked_cycles = 117`, the
same at `+step_ns=0.5`. The 39 cases of `tests/logic/rail_select_cases.sv` pass on the source
and on the gate netlist (`tclsh tests/run.tcl`), and 30 of them fail on the old logic.

Note that the first load after reset now takes rail 1, not rail 2, so whole-macro runs serve the
rails in another order than before. `signoff sim signoff/rectifier.toml regulate --corner tt`
with the new logic through d_cosim (core extracted) reads the lowest rail against its tap at
-13.98 mV, the highest at 27.49 mV, 168.65 uW and 5 rails of 5 in window. `signoff sim
signoff/rectifier.toml antiphase --corner tt` with the new logic closes rail 1 first after the
EMF returns (gate midpoint at 85.91 us, 7.62 mV), then rails 2 to 5. It gives 10 closings, none
wider than 40 mV, and `antiphase_worst_mv` = 7.62. The table of the antiphase run above came from
the old logic, which took rail 2 first.

## Asynchronous logic inputs left out of the timing checks

The first constraints of `rail_select` bounded FIRE and RST_N with `set_max_delay` alone and
gave them no input delay. OpenSTA timed both bounds, but its `check_setup` reported the two
ports as missing an input delay and the D pin of the synchroniser's first stage as an
unconstrained endpoint (`flow/timing.tcl` at slow, on the layout that the flow of
`flow/config.mk` routed, with its extracted parasitics). A path that the timer leaves out reads as
no violation, so `flow/flow.tcl` fails whenever that report is not empty. Both ports now have a
zero input delay, which only gives their paths a start, and the bound is set with
`-ignore_clock_latency`, so that it covers the path from the port to each register and leaves
the clock tree out. The check report is now empty at both corners. The bound is met with
3.68 ns to spare on RST_N at slow and 4.81 ns on FIRE at fast (`signoff sim` of the `flow`
bench, no corner).

## Block parameters of the real-number model

`model/parameters.tcl` takes the model's parameters from six decks of single blocks. Each is
written from a template in `model/blocks/` under the run's own header and cells, and they run one
after another on one thread. The coil and rail comparators and the switch driver are simulated
from their extracted layouts, and the reference, string, switch, muxes, StrongARM and shifters
from their schematics. Each comparator reads its inputs through the real rail and tap muxes, and
its output carries the stage that follows it. An extracted driver takes 29 fF on FIRE and 26 fF
on STOP (charge over a 3.3 V step at tt), so FIRE carries five of them, the level-down shifter
and 80 fF of wire (225 fF besides the shifter), and STOP carries 210 fF. `cmsweep` and
`railtrip` load the same outputs with 30 and 80 fF. With the heavier loads the coil comparator
fires 2.0 ns later at 1.66 V and 0.55 V/us (3.92 against 1.89 ns), and rail 1 trips 0.3 mV
further at 0.2 V/us (9.38 against 9.09 mV), both at tt (copies of the decks run with
`ngspice -b`).

The rail trip is not linear in the ramp slope. Each ramp starts 60 mV below its tap, as in
`railtrip`. At tt the line through the trips at 0.1 and 0.3 V/us puts rail 1 at 10.20 mV for
0.2 V/us, while a run at 0.2 V/us trips at 9.38 mV, and the line reads 0.8 to 0.9 mV high on
every rail. The model therefore opens a switch slightly late at the expected rail slope.

Each deck keeps the integration controls of the bench that it follows (`refstep` at 50 ns,
`cmsweep` and `railtrip` at 2 ns, `drvdelay` at 0.1 ns, `offset` with gear at 20 ns), and
`--step-scale 0.5` halves every maximum step. The table gives the largest change of each record
at the halved step (`signoff sim CONFIG parameters --corner C` on a copy of
`signoff/rectifier.toml` with a `parameters` bench, with and without that option). The taps and
the on-resistance did not change at the printed resolution (10 uV and 0.1 mOhm).

| Corner | Coil residual, ns | Rail offset, mV | Rail lateness, ns | Driver, ns | StrongARM offset, mV | StrongARM delay, ns | CPU, s | CPU at half step, s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.04 | 0.001 | 0.025 | 0.004 | 0.005 | 0.001 | 77.8 | 131.8 |
| slow | 0.07 | 0.003 | 0.029 | 0.005 | 0.005 | 0.001 | 79.1 | 131.8 |
| fast | 0.02 | 0.006 | 0.051 | 0.005 | 0.006 | 0.005 | 80.0 | 116.8 |

At tt the taps take 8.2 s of CPU, the on-resistance 0.5 s, the coil comparator's grid 14.6 s,
the rail comparator 21.1 s, the driver 18.7 s and the StrongARM 14.7 s.

## StrongARM offset at the default tolerance

The first StrongARM deck ramped the rail by 1 mV a clock period, as `offset` does, and at fast
its offset moved by one period (0.99 mV) when the step was halved. A ramp of 0.25 mV a period
did not settle it. At ngspice's default reltol of 1e-3 the offset read -3.00, -2.26, -2.51 and
-2.27 mV at maximum steps of 20, 10, 5 and 2.5 ns (fast, copies of the deck run with
`ngspice -b`), because the decisions near the threshold rest on differences that the default
tolerance does not resolve. At 1e-4 it reads -1.256, -1.262 and -1.265 mV at 20, 10 and 5 ns,
and -1.263 mV at 1e-5 and 10 ns. The StrongARM deck now runs at 1e-4, for 15 s of CPU in place
of 5 s. The comparator and driver decks moved by under 0.08 ns and 0.01 mV at 1e-4, so they stay
at the default.

`benches/offset.sp` also runs at the default. A copy of it with mismatch off at tt reads
-2.45 mV at the default and -0.46 mV at 1e-4 (`ngspice -b` under the tt header), so the
systematic part that it reads depends on the tolerance as well.

## Rail comparator caught late on a short ramp

The first cut of the model took the rail comparator as a trip point with a lateness proportional
to the rail's slope, fitted from ramps that start 60 mV below the tap. On the regulation case at
tt it kept every rail within 13 mV of its tap, while the transistors reached 23 to 27 mV (`low_k`
and `high_k` of `regulate` against the model's records, parameters of the tt block runs). A copy
of the `regulate` run folder that also wrote STOP, FIRE and the switch gates (`ngspice -b` at tt)
showed where the difference comes from. In the last five cycles each visit starts only 0 to 12 mV
below the tap, and the rail stands 15 to 21 mV above its tap when GN falls through VDDA/2. A visit
that starts 1.4 mV below the tap at 0.14 V/us trips 100 ns after the crossing, against 61 ns on
the long ramp.

The slope term of the front end needs time to build up. Copies of the rail comparator's block
deck at tt, at 0.2 V/us with a ramp that carries on to 60 mV above the tap, gave these trips for
rail 1.

| Ramp start below the tap, mV | Trip, rail minus tap, mV |
|---|---|
| 60 | 9.8 |
| 15 | 17.7 |
| 8 | 19.5 |

The model's comparators now predict from a slope that builds up through a first-order lag, and
the block runs add a ramp that starts 10 mV below the tap at 0.2 V/us. `model/parameters.tcl`
fits the lag that gives that trip with the model's own equation, for each rail, and writes the
mean. With the design's prediction time of 60 ns the fit gives 154 ns at tt, 200 ns at slow and
91 ns at fast, with the five rails spread by up to 20 ns. The model's rails now reach 16 to 19 mV above
their taps, and the largest difference of a rail's mean from the transistors went from 8.0 to
6.6 mV at tt (`signoff sim` of `agreement` at tt on a copy of `signoff/rectifier.toml`). With
every maximum step halved (`tclsh model/parameters.tcl FILE --step-scale 0.5` as a bench of a
copy of the configuration, tt) the late-start trips moved by under 0.006 mV and the fitted lag
from 154.4 to 154.3 ns.

## Time step of the model

The model integrates at a fixed step, and each comparator places its crossing between two steps
by linear interpolation. The regulation case at tt (parameters of the tt block runs, `vvp` of
`benches/model_run.sv` with `+start=below_taps +cycles=12`) moved no rail mean by more than
0.15 mV from a 2 ns step down to 0.5 ns, and the rise from VMID (`+start=vmid +cycles=120`) gave
18 cycles at both 4 and 2 ns, with efficiencies of 92.22 and 92.10 %.

| Case | Step, ns | Rail means, mV | Rise, cycles | Efficiency, % | CPU, s |
|---|---|---|---|---|---|
| regulation | 2 | 75.62, 139.16, 202.00, 264.35, 325.90 | | | 5.4 |
| regulation | 1 | 75.75, 139.21, 201.91, 264.37, 326.04 | | | 9.6 |
| regulation | 0.5 | 75.86, 139.18, 202.04, 264.32, 326.10 | | | 22.3 |
| rise | 4 | | 18 | 92.22 | 23.9 |
| rise | 2 | | 18 | 92.10 | 47.1 |

`agreement` runs the regulation case at 1 ns and `model` runs the rise at 4 ns. The CPU times
were taken while other simulations shared the machine.

The first cut of the model spent most of its time in table lookups. Icarus evaluated the on-
resistance and the comparators' lateness tables on every step, through automatic functions,
which made a 120-cycle run take about 80 s. Each block now reads its table again only when its
input has moved (0.5 mV of rail, 0.01 V/us of slope), and one process steps every block in order.

## StrongARM offset bench at a tighter tolerance

The block run of the model's StrongARM showed that its offset depends on the solver's relative
tolerance, and `offset` ran at the default of 1e-3. Run with reltol = 1e-4 on every sample (a copy
of `signoff/rectifier.toml` with `[spice] options = "reltol=1e-4"`, `signoff sim ... offset
--corner tt --samples 30`), the 30 samples moved from a mean of -2.66 mV and a sigma of 3.32 mV
to a mean of -0.72 mV and a sigma of 3.18 mV. The sigma row held at both settings, but the
systematic part read earlier was an artefact of the tolerance. `benches/offset.sp` now sets
reltol = 1e-4 itself, for about 11 s of CPU a sample against 10 s. With it, `signoff sim
signoff/rectifier.toml offset --corner C --samples 30` gives a sigma of 3.18, 3.14 and 3.20 mV
at tt, slow and fast. A copy of the deck with its step halved from 20 to 10 ns gave 3.18 mV at tt
again (3.183154 against 3.183153 mV).

## Circuit fault that stopped the model bench

The first run of the planted fault `swapped_strongarm_inputs` did not count as caught. With the
latch's LOW inverted the model served no rail, so no energy left the coil and the efficiency
had no value, and `benches/model.tcl` exited with that error before it printed `rise_cycles`
(`signoff run signoff/rectifier.toml`, faults). signoff then saw no value for `model_rise` rather
than a failing one. The bench now prints `rise_cycles` first, and gives no efficiency when no
energy left the coil, so that row alone gets no value and fails in a normal run. With the patch
applied to a copy, `signoff sim ... model --corner tt` read 121 cycles (limit 100), and the next
sign-off run counted the fault as caught.

## Slope comparator drawn as columns

The first drawn comparator ran every net on its own track of one 21-track channel, which left
OUTA with 21.1 fF, mostly in two 21 um metal 4 drops beside DCS and PS. The cell is now drawn in
columns, each facing its own PMOS and NMOS groups across the channel, and the channel nets share
8 tracks where their spans do not overlap. In the Bazes cluster the PMOS pair sits over the
native pair. OUTA was cut step by step, reading the extracted netlist after each step (`signoff
extract signoff/slope_comparator.toml slope_comparator`).

| Step | OUTA, fF |
|---|---|
| First drawing in columns | 16.7 |
| M7 drains facing each other, OUTA on the lowest track | 12.9 |
| Units set against the channel edge of their row | 11.9 |
| One free track beside OUTA | 11.2 |
| NS below the native row, one M7 drop | 10.4 |
| M7 as one unit of two fingers | 9.9 |
| New M10, M11 and M14 sizes | 9.4 |
| Two free tracks above OUTA, 0.3 um trunk | 8.9 |

The aim was under 8 fF. About 4.4 fF of what is left lies inside M7, M9 and M14 themselves (an
8/2 PMOS and a 3/6 native device extracted alone), so routing cannot reach it. Getting under
8 fF needs the native pair drawn as mirrored halves, which the shared unit procedures do not
offer, or M11 and M14 at 0.42/2 for about 1.9 uA more at tt.

Two slips of the new script were caught at once. LVS of its first GDS reported "port AC lacks 1
nfet_05v0_nvt gate": the kit's MIM cell brings its bottom plate up to metal 4 in a via column
along one side, and the AC strap crossed it, so C1 is now flipped. A fixed jog between the two
M7 drains assumed a 2.595 um unit where the units are 2.945 um wide and cut off a PS contact.
M7 is now one unit of two fingers, which needs no jog.

## Residual timing spread of the drawn comparator

After the redraw, centring R1 alone left the two passives crossings at ±27.8 ns, beyond the
±25 ns that 15 ns of margin needs. The spread has three parts: the prediction time k·R·C moves
1.9 times between the crossings, the self-biased current 2.6 times from ss to ff, and OUTA, which
rests on NS and so on the input common mode, swings 0.67 V at 1.45 V against 0.28 V at 1.95 V.
A larger tail, longer followers, shorter pairs or a wider sink each moved the centred spread by
about a nanosecond at most. A narrower NMOS tail (M10 2.5/4), a shorter second-stage pair (M11
and M14 0.42/3) and a doubled M13 brought it to ±23.3 ns at about the same current (19.27 uA at
tt). R1 at L = 94 um then gives +23.5 and -23.3 ns at slow_passive and fast_passive, and -5.1,
-14.9 and +23.3 ns at tt, slow and fast (`signoff sim signoff/slope_comparator.toml cmsweep
--corner C`, extracted). Halving the step moved no common-mode level by more than 0.21 ns.

## Comparator offset under mismatch

Under mismatch the drawn comparator failed its row at both passives crossings: 30 samples
spanned 20.1 to 46.8 ns at slow_passive and -50.8 to -21.6 ns at fast_passive. A sensitivity run
of the schematic, each device's gate shifted by its own one-sigma threshold mismatch, gave the
shares of the spread: the PMOS pair 2.5 ns a device, the followers 1.9 ns, the N1 mirror 1.6 to
2.3 ns, the sinks 1.5 ns, the native pair 1.0 ns and the Y mirror 0.9 ns. The followers (now
1.5/12), sinks (1.5/13.5, as interleaved halves), N1 mirror (3/12) and the Y and Z mirrors were
enlarged at the same W/L. The PMOS pair stays at 16/2, because 24/3 widened the centred spread by
4 ns. The 30 samples now span 15.4 to 35.1 ns at slow_passive (sigma 4.17 ns), -31.7 to -10.2 ns
at fast_passive (4.75 ns) and 14.4 to 36.8 ns at fast (4.64 ns), from `signoff sim
signoff/slope_comparator.toml cmsweep --corner C --samples 30`. The row
`residual_timing_mismatch` samples all three, and fast leaves the least margin, 3.2 ns. Halving
the step moved no sample by more than 0.09 ns.

## Switch driver redrawn beside its switch

The first drawn driver could not sit against its switch: GN left on metal 3 inside the channel,
the output pair was split between the rows, and the MIM capacitors held the edge where the
switch should abut. The driver is now 96.0 x 29.11 um (2794.6 um2, 48.8 % of the old 5729 um2),
with the output pair in one band along the top edge under a 2.0 um GN strap on metal 2 and 3,
and VDDA on a 0.8 um strap from edge to edge. Every series stack is one diffusion, 24 nets share
15 tracks, and each MIM capacitor sits over the shifter NMOS it belongs to. Into the old 2800 um switch's gate its
row read 2.10, 2.70 and 1.77 ns closing and 3.13, 3.09 and 3.26 ns opening at tt, slow and fast
(`signoff run signoff/switch_driver.toml`), against 2.25, 2.86 and 1.92 ns closing for the old
cell, and a 0.05 ns step moved every figure by 0.009 ns or less. Into the 3150 um switch that
the stage now holds (below) it reads 2.25, 2.90 and 1.89 ns closing.

Three faults were met on the way. The first extraction put 10.5 fF between FIRE and STOP,
whose edge-to-edge tracks lay side by side, so five drivers would have put about 52 fF between
the two comparator outputs; VDDL now runs between them (0.25 fF). With the output NMOS folded to
1 um fingers the band's ring ran past the cell edge, so close now rises at the last PMOS group
boundary that leaves room. Two channels abutted failed m3.3cd, because the driver's GN strap and
the switch's GN bus merge into metal 3 over 3 um wide, which needs 0.4 um of space; the strap's
lower edge was raised by 0.05 um.

## Rail switch too costly to simulate as 280 fingers

The rail switch was first drawn as in its schematic, four rows of 70 fingers of 10 um, and it
met its own row (2.55, 3.16 and 2.38 Ohm at tt, slow and fast with its straps, `signoff run
signoff/rail_switch.toml`). Magic extracts each finger as a device, so five switches put 1400
devices into the stage, and `turnon` at tt on the extracted stage took 313 s of CPU against 53 s
with the stage from its schematics (`signoff sim signoff/rectifier.toml turnon --corner tt`).
With the stage's other cells unchanged, a switch of 32 fingers of 87.5 um cut that to 179 s. The
switch is now two blocks of 18 horizontal fingers of 87.5 um across the 96 um channel (W 3150
um), with their gate contacts at both ends on metal 1 bars that drop on metal 2 risers to the GN
bus. A poly finger of 87.5 um contacted at both ends delays its gate by well under 1 ns.

Magic's resistance extraction joins each finger's source and drain at one point of its strip, so
a wide finger reads more strap resistance than it has. At W 2800 um the drawn switch read 2.51
Ohm at tt against 2.39 Ohm on its schematic, and at W 2975 um 2.52 Ohm against 2.25 Ohm. At W
3150 um it reads 2.40, 2.91 and 2.25 Ohm at tt, slow and fast, inside the 2.5 Ohm that the
efficiency budget gives at tt. The gate charge grows by 12.5 % with the width. The switch's metal
3 bars stand 0.45 um above the GN bus, because the bus merges with the driver's strap into
metal 3 over 3 um wide (m3.3cd in the stage's first DRC run).

The current densities at 10 mA, taken as steady, against the kit's average-current limits at a
junction temperature of 90 C (the technology LEF of the kit's standard cells), from the GDS that
`make layout` writes (cuts counted with KLayout's region count on each via layer of the whole
cell): the COIL plate on metal 5, 47.2 um high where it enters at one edge, carries 0.21 mA/um
against 10.17 mA/um, and the 16 RAIL bars on metal 4 (22.4 um together) 0.45 mA/um against
6.8 mA/um. The cell holds 493 via4 cuts, all on COIL, so 20 uA a cut against 2.49 mA, and 2764
via2 cuts, 10364 via1 and 11385 via3 for COIL, RAIL and the GN risers together. Even if one net
held only a third of the via2 cuts, it would carry 11 uA a cut against 480 uA. GN carries 15.8
pC an edge with 6 mA peaks at fast, two edges a coil cycle, so about 0.13 mA rms.

Two slips of the new script were caught on the way. The block's half height was first written
as the 9.665 um of 16 fingers, which the first build with 17 fingers showed as an unchanged
cell height, and it is now taken from the finger count. With an odd finger count the lowest strip of a block is RAIL, below
the lowest COIL strip, and the bars, which started at the lowest COIL strip, missed it: LVS
reported "nfet_05v0_nvt: 2 in the layout, 1 in the schematic" (`signoff run
signoff/rail_switch.toml`). The bars now span every strip.

## Analog mux layout and its handover

`layout/analog_mux.tcl` draws the five native channels as turned 2/0.9 units in one row at a
3.5 um pitch inside one substrate ring, 19.52 x 5.28 um. The inputs and selects leave upward on
metal 2, the output downward, and no SEL line reaches below the channels, so none runs beside
OUT. Its first GDS gave no DRC error in either deck and matched the schematic. Extraction puts
4.37 fF on OUT, 2.96 fF of it to VSS and at most 0.15 fF to any one SEL line
(`signoff extract signoff/analog_mux.toml analog_mux`).

The handover row first read 8.84, 8.73 and 9.06 mV at tt, slow and fast with 2 pF on each tap,
and almost all of it is charge sharing rather than overlap: OUT still holds the old tap's level
when the new channel closes, and its 60 fF load plus about 9 fF of its own share charge with the
new tap (264 mV x 69 fF / 2.07 pF = 8.8 mV for the 5 to 1 handover). The old channel opens 8 to
16 ns before the new one closes at every corner. The bench now puts the tap string's own 40 x
40 um MIM capacitor on each tap, which reads 5.87, 5.13 and 6.81 mV at tt, slow and fast
(`signoff run signoff/analog_mux.toml`). Note that the rail comparator's DC input draws more charge than the
bench's 60 fF: a run with the comparator's schematic as TAPSEL's load read 7.2 mV at tt.

## Power stage assembled

`layout/power_stage.tcl` places five channels side by side at the 96 um pitch, each a driver
with its switch directly above it, the two muxes below the drivers and the two comparators at
the bottom, and wires them with straight wires: metal 3 tracks in three channels (the top one
for the rail sense lines, the upper one for SEL, WATCH, TAP and the sense lines, the lower one
for FIRE, STOP, COIL, RAILSEL and TAPSEL) and metal 4 or 5 columns in a margin on each side. GN
joins each driver to its switch by abutment, and the drivers' shared straps join from cell to
cell. SEL stays in the upper channel, two cell rows away from the comparators' inputs, and a VSS
plate on metal 5 covers both comparators. VDDA reaches the driver row from both ends (a metal 5
bus above the switches) and VSS through the plate, because each driver's own 0.8 um strap is
about 3.4 Ohm a channel. The first stage matched its schematic at once (`signoff run
signoff/power_stage.toml --only drc,lvs`). Its first DRC run failed m3.2 at the left ends of
the FIRE and STOP straps, whose via pads stood within 0.3 um of the VDDL, CHARGE and RST_N
stubs running between them to the left edge, so FIRE and STOP now rise in a right-hand margin
where the straps end. The metal 5 COIL column also ended in a sliver under 1.6 um wide, and it
now runs 1.5 um past its via.

The extracted stage (857 devices and 2204 wiring capacitors, `signoff run
signoff/power_stage.toml`) was read for the coupling that finding 16 of the review was about.
No GN line couples to RAILSEL, TAPSEL or any inner node of either comparator (DCX, X, DCS, ACS,
OUTA). Each SEL line couples 0.12 to 0.18 fF to RAILSEL and to TAPSEL, most of it inside the
mux's own channel devices (0.13 to 0.15 fF with the mux extracted alone), and no SEL line
reaches a comparator's inner node. TAPSEL carries 24.3 fF in all and RAILSEL 133.4 fF, 26.7 fF
of it to the rail comparator's X through C1. Each GN line carries 575 fF, nearly all of it in its
own switch (261 fF to COIL, 234 fF to its rail).

## Model block runs stopped by a model check

The first sign-off run on the drawn stage (`.ci/run` on a clean clone) failed `model_rise` and
`model_agreement` at slow, and the planted fault `swapped_strongarm_inputs` could then catch
nothing. The model's coil comparator block run stopped with "Fatal: Pclm = -0.00835358 is not
positive" for the comparator's 0.75/13.5 sinks: at ss the kit's thick-oxide NMOS bin for that
size gives a negative Pclm. signoff starts its own decks with the model parameter check off
(`ng_nomodcheck`), so `cmsweep` and every other deck at slow ran, but `model/parameters.tcl`
wrote its own start-up file without it. The block runs now start ngspice as signoff starts its
decks, and `model` at slow gives 18 cycles and 92.31 % (`signoff sim signoff/rectifier.toml
model --corner slow`).

## Whole-macro runs on the extracted stage

With the stage extracted flat, `regulate` at tt takes 17.0 minutes of CPU against 8.5 on the
first drawn core, whose comparators and drivers were extracted alone and the rest of the stage
simulated from schematics (`signoff sim signoff/rectifier.toml regulate --corner tt`), and
`turnon` 3.4 against 0.9 minutes. The stage holds 857 devices and 2204 wiring capacitors. In a
copy of the `turnon` run folder at tt, run with `ngspice -b` on one thread, the wiring
capacitors cost 13 % of the time. Merging the parallel fingers of the switches and drivers into
one device each would save 43 % with the same turn-on error to 0.001 mV, but signoff simulates
Magic's extraction as it is, finger by finger, so that saving is not taken. Device bypass made
the run slower and moved the turn-on error by 0.14 mV, so it is not used either. The figures are
kept at the tolerances and steps of the time-step study above.

The time step was checked again on the extracted stage. Halving the maximum step of `turnon`
from 8 to 4 ns at fast moved the worst turn-on error from 12.81 to 12.89 mV and the smallest
visit charge from 2.192 to 2.193 nC (`signoff sim signoff/rectifier.toml turnon --corner fast
--at max_step=4n`), and halving that of `stagedelay` at slow moved the stage delay from 3.23 to
3.24 ns (`signoff sim signoff/power_stage.toml stagedelay --corner slow --at max_step=4n`).
Halving that of `regulate` at tt from 8 to 4 ns moved the lowest rail from -13.96 to -13.93 mV,
the highest from 26.52 to 26.54 mV, every rail's mean by 0.03 mV or less and the quiescent power
from 201.31 to 201.29 uW (`signoff sim signoff/rectifier.toml regulate --corner tt --at
max_step=4n`). Halving the step of `offleak` at fast from 10 to 5 ns moved the leakage at
the rated swing from 107.289 to 107.291 nA and left the largest swing at 1.320 V, and halving
that of `turnmatch` from 2 to 1 ns moved the nominal run's turn-on error at tt from 0.220 to
0.220 mV (0.2202 to 0.2197, `signoff sim signoff/rectifier.toml turnmatch --corner tt --samples
0`, the mismatch samples not rerun).

## Regulation with the coil at its rated swing

With the EMF raised to 65 mV, which swings the coil 1.3 V peak unloaded, the regulation run at
fast kept all five rails in their windows, the lowest at -25.3 mV and the highest at +31.2 mV
against -15.6 and +31.0 mV at 40 mV, with the loaded coil peaking 1.22 V above VMID (`make
strongcoil`, which runs `signoff sim signoff/rectifier.toml regulate --corner fast --at
emf_peak=65m`). The lower rail minimum comes from the open switches' leakage on the troughs.
Note that the target ends with an error, because `signoff sim` also judges the quiescent power
row at fast (308.6 uW), where the specification sets it at typical alone. Since `regulate` also
runs the model, the same target gives the model's agreement at that EMF: 13.23 mV, with every
model rail mean 1.9 to 13.2 mV above the transistors' (rail 2 the largest), because the model's
open switch carries no current while the transistors' open switches leak on the troughs. The
rail figures above were unchanged by the merge of the two benches. Halving the deck's maximum
step from 8 to 4 ns moved the lowest rail from -25.34 to -25.32 mV, the highest from 31.20 to
31.23 mV and the agreement from 13.23 to 13.20 mV (`signoff sim signoff/rectifier.toml regulate
--corner fast --at emf_peak=65m --at max_step=4n`), and halving the model's step from 1 to
0.5 ns on the same parameters moved no rail mean by more than 0.19 mV (`vvp` on the run
folder's `model.vvp` and `parameters.txt`).

## Two transistor runs of the regulation deck a corner

`regulate`, a plain deck, and `agreement`, a command bench, each ran the same 12-cycle
regulation deck on the extracted stage at every corner, because benches share no results. The
specification's limits name the model's agreement `regulate.rail_mean_error_mv`. `regulate` is
now one command bench, `benches/regulate.tcl`: it takes the model's parameters from this
corner's block runs, runs the model on the regulation case, writes `benches/regulate.sp` under
the corner's header and cells, runs it once, and prints every figure of that run's log, then the
model's and the transistors' rail means and `rail_mean_error_mv`. `agreement` is gone. At tt it
gave the figures of the sign-off run before it (lowest rail -13.96 mV, highest 26.52 mV,
quiescent power 201.31 uW, agreement 4.48 mV) in 8.9 minutes of CPU for the whole bench, of
which the block runs took 1.7 and the transistor run 7.1 (`signoff sim signoff/rectifier.toml
regulate --corner tt`, timed with `time` on an otherwise idle machine). The 17.0 minutes
recorded above for the same deck were timed under another load of the machine, and the cause of
the difference was not separated. A
whole `.ci/run` on a clean clone then took 15 minutes 22 seconds on 8 cores and 81 minutes of
CPU, against 33 minutes and 203 minutes of CPU before.

As a command bench the deck's log is no longer read by signoff as a plain deck's is. The bench
fails on an ngspice error, a time step too small, an aborted simulation, any failed measure, an
analysis at another temperature than the corner's, or a rail mean that is missing, repeated or
not a number (the log checks of the model's block runs). A parameter that the run sets (`signoff
sim ... --at max_step=4n` or `--at emf_peak=65m`) and the deck also defines is given again after
the deck, so that the run's value wins as in a plain deck, and the model runs at the same EMF
(`+emf_peak_v`, with its tank started at the negative peak in proportion).
