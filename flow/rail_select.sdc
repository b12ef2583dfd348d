# rail_select timing

set clk_period 1000.0

# Clock from the bench
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_input_transition 2.0 [get_ports {clk rst_n}]

# Comparator decisions
# LOW changes once after each rising CLK, when a StrongARM latch resolves and its level-down
# settles. The model's block run of the latch at 10 mV of overdrive takes 5.8 ns from CLK to
# LOW at fast and 7.6 ns at slow. The minimum sits below the fastest, and the maximum leaves
# room for a latch that resolves slowly from a near balance.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {low[*] fire}]
set_input_delay -clock clk -min 4.0 [get_ports {low[*]}]
set_input_delay -clock clk -max 100.0 [get_ports {low[*]}]

# Asynchronous inputs
# FIRE and RST_N have no relation to CLK. The zero input delay only gives their paths a start,
# and a bound on the wire takes the place of the setup and recovery checks. FIRE enters a
# synchroniser, so the bound keeps the first stage's resolution time close to a whole period.
# RST_N is released with no synchroniser. A release next to a clock edge can leave some
# registers one clock behind the others. Watch and charge load only at a fall of fire or at
# the watchdog, long after a release, and a watch that is not one-hot recovers at the next edge.
set_input_delay -clock clk 0.0 [get_ports {fire rst_n}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {fire rst_n}]
set_false_path -hold -from [get_ports {fire rst_n}]

# Switch driver inputs
# WATCH feeds one driver's level shifter and CHARGE all five, with the macro's wire estimates.
# The drivers need both settled well inside the 1.3 us before the next crossing.
set_load 0.040 [get_ports {watch[*]}]
set_load 0.110 [get_ports charge]
set_output_delay -clock clk -min 0.0 [get_ports {watch[*] charge}]
set_output_delay -clock clk -max [expr {$clk_period - 50.0}] [get_ports {watch[*] charge}]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
