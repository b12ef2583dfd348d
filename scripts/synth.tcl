# Logic synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [lindex $::argv 0]

# Read and map
read_slang rtl/rail_select.sv
synth -top rail_select -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# Buffer the clock so that every flop sees one sharp edge, not the pin's slow ramp
read_liberty -lib -ignore_miss_func $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK =sky130_fd_sc_hd__dfstp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge

# Tie constants to a tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# Write the gate netlist
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr [file rootname $output].v
write_json $output
