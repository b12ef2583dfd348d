* Power stage

* Switches, drivers, muxes and both slope comparators
.subckt power_stage VDDA VDDL VSS COIL RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 TAP1 TAP2 TAP3 TAP4 TAP5
+ WATCH1 WATCH2 WATCH3 WATCH4 WATCH5 CHARGE RST_N FIRE STOP

* Drivers
xdrv1 VDDA VDDL VSS WATCH1 CHARGE RST_N FIRE STOP GN1 GP1 SEL1 SELB1 switch_driver
xdrv2 VDDA VDDL VSS WATCH2 CHARGE RST_N FIRE STOP GN2 GP2 SEL2 SELB2 switch_driver
xdrv3 VDDA VDDL VSS WATCH3 CHARGE RST_N FIRE STOP GN3 GP3 SEL3 SELB3 switch_driver
xdrv4 VDDA VDDL VSS WATCH4 CHARGE RST_N FIRE STOP GN4 GP4 SEL4 SELB4 switch_driver
xdrv5 VDDA VDDL VSS WATCH5 CHARGE RST_N FIRE STOP GN5 GP5 SEL5 SELB5 switch_driver

* Rail switches
xsw1 VDDA VSS COIL RAIL1 GN1 GP1 rail_switch
xsw2 VDDA VSS COIL RAIL2 GN2 GP2 rail_switch
xsw3 VDDA VSS COIL RAIL3 GN3 GP3 rail_switch
xsw4 VDDA VSS COIL RAIL4 GN4 GP4 rail_switch
xsw5 VDDA VSS COIL RAIL5 GN5 GP5 rail_switch

* Watched rail and its tap
xmuxrail VDDA VSS SEL1 SEL2 SEL3 SEL4 SEL5 SELB1 SELB2 SELB3 SELB4 SELB5
+ RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 RAILSEL analog_mux
xmuxtap VDDA VSS SEL1 SEL2 SEL3 SEL4 SEL5 SELB1 SELB2 SELB3 SELB4 SELB5
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAPSEL analog_mux

* Coil and rail comparators
xcoilcmp VDDA VSS COIL RAILSEL FIRE slope_comparator
xrailcmp VDDA VSS RAILSEL TAPSEL STOP slope_comparator

* Estimated wire loads until the stage is drawn
cw_coil COIL VSS 200f
cw_railsel RAILSEL VSS 60f
cw_tapsel TAPSEL VSS 60f
cw_fire FIRE VSS 80f
cw_stop STOP VSS 80f
cw_gn1 GN1 VSS 50f
cw_gn2 GN2 VSS 50f
cw_gn3 GN3 VSS 50f
cw_gn4 GN4 VSS 50f
cw_gn5 GN5 VSS 50f
cw_gp1 GP1 VSS 50f
cw_gp2 GP2 VSS 50f
cw_gp3 GP3 VSS 50f
cw_gp4 GP4 VSS 50f
cw_gp5 GP5 VSS 50f
.ends power_stage
