* Multi-rail synchronous rectifier

.include reference.spice
.include power_stage.spice
.include ../build/logic/rail_select.spice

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
xlogic CLK RST_N FIRE_L LOW1 LOW2 LOW3 LOW4 LOW5 WATCH1 WATCH2 WATCH3 WATCH4 WATCH5 CHARGE VDDL VSS
+ rail_select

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
.ends rectifier
