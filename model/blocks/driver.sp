Switch driver delays into the rail 5 switch

.include "@HEADER@"
.include "@NETLIST@"

* Supplies, VDDA ramped with a real edge
vdda vdda 0 pwl(0 0 100n {vdd})
vddl vddl 0 {vlogic}

* Watched, charging and out of reset from 0.3 us, through the logic's output impedance
.param te=5n
vlogic_on logic_on 0 pwl(0 0 0.3u 0 {0.3u + te} {vlogic})
rwatch logic_on watch 1k
rcharge logic_on charge 1k
rrst logic_on rst_n 1k

* FIRE and STOP from the comparators, each with a real edge through a small source resistance
.param tfire=@FIRE_AT@ tstop=@STOP_AT@ tedge=2n
vfire firesrc 0 pwl(0 0 {tfire} 0 {tfire + tedge} {vdd})
rfire firesrc fire 100
vstop stopsrc 0 pwl(0 0 {tstop} 0 {tstop + tedge} {vdd})
rstop stopsrc stop 100

xdrv vdda vddl 0 watch charge rst_n fire stop gn sel switch_driver

* Load GN with the rail 5 switch and its wire, at the top rail
vcoil coil 0 @TAP5@
vrail rail 0 @TAP5@
xswitch 0 coil rail gn rail_switch
cwire gn 0 50f

* Load SEL with both mux gates and their wire
csel sel 0 40f

.control
set wr_singlescale
set wr_vecnames
save v(fire) v(stop) v(gn)
tran 0.02n @TEND@ 0 @MAX_STEP@
wrdata driver.txt v(fire) v(stop) v(gn)
.endc
.end
