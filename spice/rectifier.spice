* Multi-rail synchronous rectifier

.include reference.spice
.include power_stage.spice

.subckt rectifier VDDA VDDL VSS VMID COIL RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 CLK RST_N TRIM0 TRIM1 TRIM2

* Reference and taps
xref VDDA VSS VMID TRIM0 TRIM1 TRIM2 TAP1 TAP2 TAP3 TAP4 TAP5 reference

* Clock to the comparators
xclkup VDDA VDDL VSS CLK CLKA CLKAB level_up

* Rail comparators against their taps
xsa1 VDDA VDDL VSS CLKA RAIL1 TAP1 LOW1 strongarm
xsa2 VDDA VDDL VSS CLKA RAIL2 TAP2 LOW2 strongarm
xsa3 VDDA VDDL VSS CLKA RAIL3 TAP3 LOW3 strongarm
xsa4 VDDA VDDL VSS CLKA RAIL4 TAP4 LOW4 strongarm
xsa5 VDDA VDDL VSS CLKA RAIL5 TAP5 LOW5 strongarm

* Rail selection
xfiredown VDDL VSS FIRE FIRE_L level_down

* Run rail_select in Icarus through d_cosim. Its flip-flops are timed by the flow, not here,
* because the kit's transistor flip-flops need a far finer step than the analog macro.
alogicin [CLK RST_N FIRE_L LOW5 LOW4 LOW3 LOW2 LOW1]
+ [clk_d rst_n_d fire_d low5_d low4_d low3_d low2_d low1_d] logic_in
alogic [clk_d ~rst_n_d fire_d low5_d low4_d low3_d low2_d low1_d]
+ [watch5_d watch4_d watch3_d watch2_d watch1_d charge_d] rail_select_cosim
alogicout [watch5_d watch4_d watch3_d watch2_d watch1_d charge_d]
+ [watch5_q watch4_q watch3_q watch2_q watch1_q charge_q] logic_out
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}
.model logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n
.model rail_select_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rail_select_cosim.vvp"]

* Output buffers of the logic
xbufw1 watch1_q VSS VSS VDDL VDDL WATCH1 sky130_fd_sc_hd__buf_2
xbufw2 watch2_q VSS VSS VDDL VDDL WATCH2 sky130_fd_sc_hd__buf_2
xbufw3 watch3_q VSS VSS VDDL VDDL WATCH3 sky130_fd_sc_hd__buf_2
xbufw4 watch4_q VSS VSS VDDL VDDL WATCH4 sky130_fd_sc_hd__buf_2
xbufw5 watch5_q VSS VSS VDDL VDDL WATCH5 sky130_fd_sc_hd__buf_2
xbufc charge_q VSS VSS VDDL VDDL CHARGE sky130_fd_sc_hd__buf_2

* Switches and comparators
xstage VDDA VDDL VSS COIL RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 TAP1 TAP2 TAP3 TAP4 TAP5
+ WATCH1 WATCH2 WATCH3 WATCH4 WATCH5 CHARGE RST_N FIRE STOP power_stage

* Estimated wire loads until the macro is drawn
cw_clka CLKA VSS 150f
cw_tap1 TAP1 VSS 40f
cw_tap2 TAP2 VSS 40f
cw_tap3 TAP3 VSS 40f
cw_tap4 TAP4 VSS 40f
cw_tap5 TAP5 VSS 40f
cw_watch1 WATCH1 VSS 30f
cw_watch2 WATCH2 VSS 30f
cw_watch3 WATCH3 VSS 30f
cw_watch4 WATCH4 VSS 30f
cw_watch5 WATCH5 VSS 30f
cw_charge CHARGE VSS 60f

* Estimated pin and wire loads of the logic inputs
cw_clk CLK VSS 20f
cw_fire_l FIRE_L VSS 10f
cw_low1 LOW1 VSS 10f
cw_low2 LOW2 VSS 10f
cw_low3 LOW3 VSS 10f
cw_low4 LOW4 VSS 10f
cw_low5 LOW5 VSS 10f
.ends rectifier
