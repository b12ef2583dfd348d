Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked concrete cases through it step by step from the kit's model files and ran no
simulation. A second reading of the plan added three cases (R7 to R9). The first cut was then
read as built, its decks were rerun at finer time steps, and short single-block simulations
checked the numbers of a further review, which gave R10 to R16. A review of the drawn core,
after the model and logic were built, reran its decks and read the extraction, which gave R18
to R22. Each finding below is entered
with its failing case, its severity, the fix as built, and the test or run that covers it. A
run named here is a bench of ``signoff/rectifier.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - At ss, 3.0 V, 0 C the coil crosses rail 5 with both comparator inputs near 1.83 V. A
       PMOS pair there leaves the tail under 0.1 V, the self-biased current collapses and the
       turn-on error reaches about 55 mV.
     - serious
     - Both inputs of ``slope_comparator`` pass through matched ``nfet_05v0_nvt`` source
       followers that shift them down before the Bazes pair.
     - ``cmsweep`` at every corner: supply current within 20 % of its value at 1.66 V and
       residual timing within 40 ns from 1.45 to 1.95 V (rows ``cm_current`` and
       ``cm_residual``). ``turnon`` and ``regulate`` at the slow corner.
   * - R2
     - Switch 5 is closed and RST_N falls 50 ns later. The muxes follow watch to rail 1, fire
       stays high and stop stays low, so switch 5 stays closed and rail 5 follows the coil.
     - serious
     - The gate drive of each ``switch_driver`` is gated by its shifted watch and charge, and a
       shifted RST_N clears the driver. The shifters come up in reset with VDDL absent.
       ``rail_select`` clears charge asynchronously.
     - ``safety``: RST_N asserted 50 ns into a rail 5 conduction, and a VDDA ramp with VDDL,
       VMID and the coil live (rows ``reset_open`` and ``powerup_closed``).
   * - R3
     - After a coil dropout the watchdog moves watch to rail 1 at 60 degrees with the coil
       above rail 1, fire is low, and the switch closes with 0.21 V across it.
     - serious
     - A watchdog advance in ``rail_select`` loads watch with charge low. Charge rises only at
       a normal load after the next synchronised fall of fire.
     - Logic case "watchdog advances with charge low" and "charge still low while fire is
       high" in ``tests/logic/rail_select_cases.sv``, and the watchdog case of the ``logic``
       testbench. ``make antiphase`` runs the macro with the EMF returning in antiphase,
       outside CI, and its result is recorded in the design notes.
   * - R4
     - A load four clocks after fire falls leaves the muxes and slope front ends about 0.3 us
       before the next crossing, and stop can still be high when fire rises.
     - minor
     - ``rail_select`` loads watch and charge on the clock edge after the second synchroniser
       stage sees fire fall, at most three clock periods after the fall.
     - Logic cases "unchanged two clocks after the fall", "loaded within three clocks" and "a
       dip of fire does not load twice" (a fall is taken only when two samples agree).
       ``turnon`` changes watch at the latest load time before each crossing and counts
       crossings where stop is high as fire rises (row ``stop_low_at_fire``).
   * - R5
     - With VDDA absent every PMOS rail switch sees its gate and well at 0 V and conducts, tying
       the rails to the coil.
     - minor
     - The switches and the rail mux are native NMOS alone (R14), so no PMOS well ties a rail
       to VDDA. The power-up order (VDDA and VDDL with RST_N low before VMID and the coil) is a
       recommendation.
     - ``powerup``: VDDA ramped last with VDDL, VMID and the coil live, read from t = 0 (rows
       ``powerup_closed``, ``powerup_droop`` and ``powerup_vdda_in``).
   * - R6
     - Sized for 5 Ohm, switch 5 needs 45 to 60 pC of gate charge a cycle and the efficiency
       falls to about 81 %.
     - minor
     - ``rail_switch`` is one cell for all five rails: a native NMOS (2800/0.9) carries every
       rail, because the thick-oxide NMOS collapses on the top rails at the slow corner and the
       PMOS is five to nine times worse per um. A DC deck of the switch alone, not kept in the
       project, gave 1.93 to 2.96 Ohm and 9.8 to 17.3 pC a cycle over the three corners and
       five rails.
     - ``quiescent_uw`` of ``regulate`` at tt, and the energy of one visit
       (``visit_energy_pj``) printed by ``turnon``. Efficiency on the model is not built yet.
   * - R7
     - The drawn blocks have no configuration of kind analog, so DRC, LVS and extraction are
       never enforced, and a turn-on error read from the schematic passes a wrong layout.
     - serious
     - ``slope_comparator`` and ``switch_driver`` are drawn by ``layout/slope_comparator.tcl``
       and ``layout/switch_driver.tcl``, each with a configuration of kind analog (DRC, LVS,
       C-only extraction and one row of its own), and ``signoff/rectifier.toml`` gives both
       their ``layout`` key, so that every bench of the macro simulates the extracted cells.
     - ``signoff run signoff/slope_comparator.toml`` (row ``residual_timing``, also at both
       passives crossings) and ``signoff run signoff/switch_driver.toml`` (row ``gate_delay``),
       with the planted layout fault ``swapped_follower_gates`` caught by LVS. ``turnon`` reads
       the turn-on error from the extracted core (row ``turnon_error``).
   * - R8
     - A start-up leg too weak at the slow corner passes a fast VDDA ramp, because the ramp's
       displacement current through the mirror gate starts the loop by itself.
     - serious
     - ``startup`` also releases the reference from a forced zero-current state with VDDA
       already steady, and reports the slower of the two settling times.
     - ``startup`` at every corner (row ``ref_startup``).
   * - R9
     - Turn-on error taken at the gate midpoint hides the time the large gate still needs to
       reach the switch threshold.
     - minor
     - ``turnon`` takes COIL minus RAIL when the switch reaches its threshold, from replicas of
       one switch finger (``nfet_05v0_nvt`` 10/0.9) at 0.1 uA per square with the source at
       each rail voltage and the body on VSS, as the switch's (R12).
     - ``turnon`` (row ``turnon_error``).
   * - R10
     - No whole-macro figure was shown converged in time step. At fast, ``turnon`` at a 10 ns
       step lost the rail 2 visit (FIRE above VDDA, the arm latch fell, 0.05 nC delivered) and
       ``regulate`` gave 0, 5 and 3 rails of 5 in window on three settings, with the
       transistor flip-flops of the logic changing state off the clock edge.
     - serious
     - The whole-macro decks run trapezoidal integration with trtol = 1, an 8 ns maximum step,
       KLU and default tolerances, chosen by a study of step, trtol, reltol, bypass, the
       loosened tolerances and the method. The logic runs in Icarus through d_cosim and drives
       the macro through kit buffer cells, and its flip-flops are left to the flow's timing.
     - The study in the design notes: ``regulate`` moved by under 0.1 mV from 16 to 1 ns at
       every corner, and ``turnon`` at trtol = 1 by under 0.3 mV from 16 to 2 ns. Rows
       ``visit_charge`` (at least 1 nC a visit) and ``function`` at every corner.
   * - R11
     - ``regulate`` at fast started from a gmin-stepped solution drawing 0.41 A from VDDA, and
       every deck started the rails 30 mV below the taps of tt rather than the corner's own.
     - serious
     - ``benches/include/start.spice`` takes the corner's taps from an operating point of the
       reference alone and sets each rail 30 mV below its own tap. Reset is held at the start
       and the StrongARM latches get their state.
     - ``regulate`` and ``turnon`` print each start offset and the largest supply current of
       the first 100 ns (rows ``regulate_start_current`` and ``turnon_start_current``).
   * - R12
     - The NMOS turn-on point in ``turnon`` came from an ``nfet_g5v0d10v5`` replica while the
       switch is an ``nfet_05v0_nvt``, several hundred millivolts apart in threshold, so the
       turn-on was read late and the error biased.
     - serious
     - ``benches/include/thresholds.spice`` holds one replica a rail of one switch finger
       (``nfet_05v0_nvt`` 10/0.9), source at the rail, body on VSS, fed from ground.
     - ``turnon`` at every corner (row ``turnon_error``) and ``turnmatch`` under mismatch.
   * - R13
     - With VDDL removed, each driver's shifted RST_N, CHARGE and WATCH latches held their
       enabled state by leakage, and the switch still closed at crossings 190 us later.
     - serious
     - The RST_N shifter of ``switch_driver`` is a ratioed stage on VDDA: a weak PMOS pull-up
       against two NMOS in series, gated by RST_N and by VDDL itself. With RST_N low or VDDL
       below about 1.2 to 1.3 V the pull-up wins and holds the driver in reset from a driven
       node.
     - ``safety``: VDDL removed 50 ns into a conduction (rows ``vddl_loss_open`` and
       ``vddl_loss_closed``), and VDDL at 1.0 V with RST_N low (row ``reset_low_vddl``).
   * - R14
     - With VDDA ramped last and the coil live, the switch and rail-mux PMOS (wells on VDDA)
       pulled rail 5 from 1.830 to 1.370 V and drove 156 mA into VDDA. ``powerup`` looked only
       after 5 us.
     - serious
     - The PMOS halves of ``rail_switch`` and ``analog_mux`` are removed, with the driver's GP
       and SELB outputs. The native NMOS grew from 2600 to 2800 um to win back its
       on-resistance.
     - ``powerup`` from t = 0 at every corner: droop beyond the sinks, current into VDDA and
       gates past their threshold (rows ``powerup_droop``, ``powerup_vdda_in`` and
       ``powerup_closed``).
   * - R15
     - Both slope comparators were started only on a 10 us VDDA ramp, whose displacement
       current can start a self-biased loop with too weak a start-up path.
     - serious
     - None needed in the circuit. ``startup`` also starts both comparators on a 1 ms ramp and
       from their bias node held at VDDA or at VSS on a steady supply, and reports the slowest.
     - ``startup`` at every corner (row ``bias_startup``).
   * - R16
     - ``safety`` took RST_N's fall at VDDA/2 though RST_N swings to VDDL, and asserted reset
       500 ns into the conduction where R2 describes 50 ns. R7 said ``turnon_error`` was pending
       though it was met on the schematic.
     - minor
     - ``safety`` times RST_N at VDDL/2 and asserts it 50 ns after the switch passes its
       threshold. R7 now names the drawn cells' configurations.
     - ``safety`` at every corner (row ``reset_open``).
   * - R17
     - With the coil peak at 0.30 V, rail 5 is never crossed, the watchdog rotates watch to
       rail 1 with charge low, and the next load picks from rails 2 to 5 because the round
       robin is built from watch, so rail 1 starves. A watch of 00000 survives the rotation.
     - moderate
     - ``rail_select`` keeps a served register, the last rail whose turn ended with charge
       set, and loads the first low rail after it. A watchdog advance also ends a turn, so an
       unreachable rail passes its turn on. A watch that is not one-hot returns to rail 1 with
       charge low at the next clock edge.
     - ``logic`` (rows ``logic_failures`` and ``logic_cycles``): rail 5 out of reach with rail
       1 served, the first round after reset, and recovery from 00000, 00110 and 11111. Fault
       ``round_robin_slip`` must fail ``logic_failures``.
   * - R18
     - The drawn comparator's OUTA carried 21.1 fF of wiring, and its residual timing read
       +36.8 ns at the ss, passives-low crossing, 3.2 ns inside the ±40 ns before mismatch.
       Under mismatch, 30 samples spanned 20.1 to 46.8 ns there and -50.8 to -21.6 ns at the
       ff, passives-high crossing.
     - serious
     - ``slope_comparator`` is drawn in columns with the Bazes pair as one cluster and the
       channel nets sharing 8 tracks. OUTA carries 8.9 fF, over the 8 fF aimed at, because
       about 4.4 fF of it lies inside M7, M9 and M14. The tail, the second stage and M13 were
       resized, R1 was centred again (L = 94 um), and the followers, sinks and front-end
       mirrors were enlarged at the same W/L. R1 and C1 stand in guard rings, the sinks are
       interleaved with dummies, and every port is on an edge.
     - ``cmsweep`` in ``signoff/slope_comparator.toml`` at five corners (row
       ``residual_timing``: +23.5 and -23.3 ns at the crossings) and 30 samples at fast and
       both crossings (row ``residual_timing_mismatch``, 14.4 to 36.8 ns at fast). Fault
       ``swapped_follower_gates`` must fail LVS.
   * - R19
     - The drawn driver could not sit against its switch. GN left on metal 3 inside the
       channel, the output pair was split between the rows, the MIM capacitors held the
       switch's edge, and 6 mA GN edges came through 0.4 um ring rails from a supply label
       95 um away.
     - serious
     - ``switch_driver`` has its output pair in one band along the top edge under a 2.0 um GN
       strap with a via array, and its shared nets on straps from edge to edge, so that five
       drivers and their switches join by abutment. Each series stack is one diffusion. The
       cell is 2794.6 um2. The stage feeds VDDA to the driver row from both ends and VSS
       through the plate over the comparators.
     - ``drvdelay`` in ``signoff/switch_driver.toml`` (row ``gate_delay``), and
       ``stagedelay`` in ``signoff/power_stage.toml`` (row ``stage_delay``), FIRE to each of
       the five switches through the stage's own wiring.
   * - R20
     - The decks loaded GN, COIL, RAILSEL, TAPSEL, FIRE and STOP with fixed capacitors to VSS,
       so no coupling between the stage's blocks was simulated. A femtofarad from a GN line
       onto the rail comparator's DC input gives about 25 mV while STOP is being decided.
     - serious
     - ``rail_switch`` and ``analog_mux`` are drawn, and ``layout/power_stage.tcl`` places and
       wires the stage with straight wires: SEL and GN stay two cell rows above the
       comparators, and a VSS plate on metal 5 covers them. The estimated loads have left
       ``spice/power_stage.spice``, and the whole-macro benches simulate the stage extracted
       flat with its wiring.
     - ``turnon``, ``turnmatch``, ``regulate`` (with the model's agreement), ``safety`` and
       ``powerup`` on the extracted stage at every corner. ``mux_handover`` in
       ``signoff/analog_mux.toml`` (row ``handover_disturbance``), and fault
       ``swapped_mux_select``, which must fail LVS.
   * - R21
     - An off switch (GN at VSS, rail at 1.83 V) at fast leaked 55 nA with the coil's trough
       at 0.3 V and 1.5 uA at 0.2 V, because the native device's gate sits at VSS. A closer
       coil drains every rail.
     - moderate
     - The datasheet rates the unloaded coil swing at 1.3 V peak, below the largest swing at
       which the mean leakage of an off switch stays under 1 % of its rail's 20 uA sink.
     - ``offleak``: the mean leakage of rails 1 and 5 over a coil period against the unloaded
       swing, at every corner (row ``off_leak_rated`` at 1.3 V). ``make strongcoil`` runs
       ``regulate`` at fast with the coil at 1.3 V, outside CI.
   * - R22
     - The crossings never paired VDDA 3.6 V with VDDL 1.62 V, or 3.0 V with 1.98 V. The
       switch is a native NMOS alone where the specification names a transmission gate, and
       neither the datasheet nor this table said so. The datasheet lacked the rails over the
       regulation run and the turn-on error against rail. The comparator's sinks were side by
       side and its mirrors had no dummies.
     - minor
     - ``make crossings`` adds both supply crossings (sf, 0 C and fs, 70 C) with the benches
       that hold the level shifters. Each rail switch stays a native NMOS alone, because a PMOS
       half's well on VDDA drains the rails when VDDA comes last (R14). It costs width (3150 um
       for 2.4 Ohm at tt with its straps) and the gate charge that grows with it, and the
       datasheet says so. The datasheet draws both curves, and the comparator was redrawn
       (R18).
     - ``turnon``, ``safety`` and ``powerup`` at both supply crossings in
       ``doc/crossings.md``. ``make plots`` draws ``doc/regulate.png`` and ``doc/turnon.png``
       from the sign-off run.
   * - R23
     - The VDDL-loss row hid that ``safety`` drops RST_N with VDDL; the reference start-up row
       named a VDDA rise, not release from zero current.
     - minor
     - Both rows name their case; VDDL lost with RST_N high misses 100 ns.
     - ``safety``, ``startup``
