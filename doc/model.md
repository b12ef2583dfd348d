# Real-number model

The model in `model/` is a SystemVerilog description of the whole rectifier in which every
analog quantity is a `real`. It runs in Icarus Verilog (`iverilog -g2012`) with no vendor
extension, and it instantiates `rtl/rail_select.sv` as it is, so the logic that it runs is the
logic that is placed and routed. You use it for records too long for the transistor benches: the
rise of all five rails from VMID and the efficiency of the power stage.

## Equations

The tank is the bench coil: an EMF of 40 mV peak at 125 kHz in series with 58 uH and 2.28 Ohm,
tuned by 27.95 nF from COIL to VMID. With `i` the winding current, `v` the voltage of COIL above
VMID and `i_load` the sum of the switch currents,

    L di/dt = e(t) - R i - v
    C dv/dt = i - i_load

Each rail is a 47 nF capacitor with a 20 uA sink to VMID, and its switch is a resistor that
depends on the rail's own voltage.

    i_k = (v - v_k) / Ron(VMID + v_k)        while switch k is closed
    C_rail dv_k/dt = i_k - 20 uA

Both slope comparators predict their ac input a lead `T_lead` ahead from its slope, and the slope
that they predict from builds up through a first-order lag `T_lag`:

    margin = v_ac + T_lead s_p - v_dc - V_offset,     T_lag ds_p/dt = dv_ac/dt - s_p

The output follows the sign of the margin after `T_lead + T_late`. On a long straight ramp this
gives an output exactly `T_late` after the input crosses `v_dc + V_offset`. The coil comparator
takes `T_late` from its residual timing at the rail's voltage and the coil's slope, with no
offset. The rail comparator takes `V_offset` and `T_late` at the rail's voltage.

Each switch driver arms while its rail is watched, CHARGE is high and FIRE is low. It closes its
switch on the rising edge of FIRE unless STOP is high, and opens it on STOP or on the falling
edge of FIRE, after its measured on and off delays. A watch change, CHARGE low or RST_N low opens
it at once. Each StrongARM compares its rail with its tap on every rising CLK and sets LOW after
its decision delay. The rail and tap muxes pass the watched rail and tap. With no select they
hold their last level, and with several selects the inputs are shorted together.

The tank and rails are integrated at a fixed step, semi-implicitly for the tank so that the
lossless part gains no energy. Each comparator finds its crossing between two steps by linear
interpolation, so its timing does not depend on the step.

## Parameters

`tclsh model/parameters.tcl FILE`, run inside a signoff command bench, simulates each block at
the bench's corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and writes the parameter
file. The coil comparator and the switch driver are simulated from their extracted layouts. The
file is plain text, one record a line.

| Record | Fields | Block run |
|---|---|---|
| `corner` | name | the corner of the runs |
| `tap` | code, TAP1 to TAP5 above VMID (V) | reference and string at each of the eight trim codes |
| `ron` | rail voltage (V), resistance (Ohm) | rail switch with its gate at VDDA and 10 mV across it, 1.50 to 1.90 V |
| `coil_residual` | common mode (V), slope (V/us), lateness (ns) | coil comparator through the rail mux on a grid of 1.50 to 1.95 V and 0.30 to 0.80 V/us |
| `rail_trip` | common mode (V), offset (mV), lateness (ns) | rail comparator through both muxes at each rail, from ramps at 0.1 and 0.3 V/us |
| `comparator` | lead (ns), lag (ns) | the design's k R C, and the lag that fits the rail comparator's trip on a ramp that starts 10 mV below the tap at 0.2 V/us |
| `driver` | on delay (ns), off delay (ns) | switch driver into the rail 5 switch, FIRE and STOP to GN at VDDA/2 |
| `strongarm` | offset (mV), LOW below, LOW above, delay (ns) | one StrongARM without mismatch, a slow ramp and held levels 20 mV on each side |

The model stops with a message when a record is missing, repeated, garbled or out of order.
Taking the sense of LOW from the block run matters. A latch whose LOW is set above its tap
would never charge its rail, and the model shows exactly that.

## Running it

The signoff benches `model` and `regulate` run the block simulations and then the model at each
corner. `model` runs 120 coil cycles from VMID at a 4 ns step and prints `rise_cycles`, the
first cycle from which every rail stays inside its window (60 mV below to 100 mV above its tap)
to the end of the run, and `efficiency_pct`, the energy into the rails over the energy that
leaves COIL through the switches in the last 20 cycles. `regulate` runs the regulation case,
rails 30 mV below their taps, for 12 cycles, on the model at a 1 ns step and once on the
transistors (the deck `benches/regulate.sp`, whose regulation figures it prints too), and
prints `rail_mean_error_mv`, the largest difference of a rail's mean over the last five cycles.
Where the run sets the coil's EMF (`signoff sim ... --at emf_peak=65m`), the model runs at the
same EMF.

To run the model by hand on a parameter file:

    iverilog -g2012 -o model.vvp -f model/sources.f benches/model_run.sv
    vvp -n model.vvp +parameters=FILE +records=rise.txt +cycles=120 +start=vmid +step_ns=4

`+start=below_taps` starts each rail 30 mV below its tap, `+trim=N` picks the trim code (4
unless given), and `+emf_peak_v=V` sets the coil's EMF peak (0.040 V unless given; the tank
starts at its negative peak in proportion). Each line of the records file holds one coil
cycle: each rail's lowest and highest level against its tap (mV), each rail's mean above VMID
(mV), and the energy into the rails and out of COIL (nJ). `tests/cases/design_target_parameters.txt` holds the first-cut
targets of the design and serves the logic testbench.
