* Power stage

* Switches, drivers, muxes and both slope comparators
.subckt power_stage VDDA VDDL VSS COIL RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 TAP1 TAP2 TAP3 TAP4 TAP5
+ WATCH1 WATCH2 WATCH3 WATCH4 WATCH5 CHARGE RST_N FIRE STOP

* Drivers
xdrv1 VDDA VDDL VSS WATCH1 CHARGE RST_N FIRE STOP GN1 SEL1 switch_driver
xdrv2 VDDA VDDL VSS WATCH2 CHARGE RST_N FIRE STOP GN2 SEL2 switch_driver
xdrv3 VDDA VDDL VSS WATCH3 CHARGE RST_N FIRE STOP GN3 SEL3 switch_driver
xdrv4 VDDA VDDL VSS WATCH4 CHARGE RST_N FIRE STOP GN4 SEL4 switch_driver
xdrv5 VDDA VDDL VSS WATCH5 CHARGE RST_N FIRE STOP GN5 SEL5 switch_driver

* Rail switches
xsw1 VSS COIL RAIL1 GN1 rail_switch
xsw2 VSS COIL RAIL2 GN2 rail_switch
xsw3 VSS COIL RAIL3 GN3 rail_switch
xsw4 VSS COIL RAIL4 GN4 rail_switch
xsw5 VSS COIL RAIL5 GN5 rail_switch

* Watched rail and its tap
xmuxrail VSS SEL1 SEL2 SEL3 SEL4 SEL5
+ RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 RAILSEL analog_mux
xmuxtap VSS SEL1 SEL2 SEL3 SEL4 SEL5
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAPSEL analog_mux

* Coil and rail comparators
xcoilcmp VDDA VSS COIL RAILSEL FIRE slope_comparator
xrailcmp VDDA VSS RAILSEL TAPSEL STOP slope_comparator

.ends power_stage
