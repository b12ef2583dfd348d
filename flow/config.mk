# rail_select on sky130hd

export DESIGN_NAME = rail_select
export DESIGN_NICKNAME = rail_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rail_select.sv
export SDC_FILE = $(DESIGN_DIR)/rail_select.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the real 1 us period. Left unset, the flow reads the SDC's 1000 ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Corners around the logic rail (1.62 to 1.98 V) and 0 to 70 C. At 1.60 V the -40 C library
# is slower than the 100 C one, and at 1.95 V it is the faster. The kit has no library above
# 1.95 V, so that one stands for the top of the rail.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with margin, because the routed parasitics differ from the flow's estimates
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Fixed seed and one thread
export OR_SEED = 1
export NUM_CORES = 1
