Coil comparator residual timing

.include "@HEADER@"
.include "@NETLIST@"

.param common=1.66 slope=0.55 below=0.3 above=0.1
.param settle=2u
.param tend={settle + (below+above)/slope*1u + 50n}
.param max_step=@MAX_STEP@
.csparam tend={tend}
.csparam max_step={max_step}

* Ramp the supplies first and the inputs after them
vdda vdda 0 pwl(0 0 100n {vdd})
vddl vddl 0 {vlogic}
vmid vmid 0 1.5

* Drive COIL from the tank, a low impedance
vcoil coilsrc 0 pwl(0 0 200n 0 400n {common-below} {settle} {common-below}
+ {settle+(below+above)/slope*1u} {common+above})
rcoil coilsrc coil 10

* Hold the watched rail on its capacitor and pass it through the rail mux
vrail railsrc 0 pwl(0 0 200n 0 400n {common})
rrail railsrc rail 0.5
crail rail 0 47n
xmux 0 vdda 0 0 0 0 rail vmid vmid vmid vmid dc analog_mux
cw_dc dc 0 60f

xcmp vdda 0 coil dc fire slope_comparator

* Load FIRE with the shifter to the logic, five driver inputs (29 fF each) and its wire
xdown vddl 0 fire fire_l level_down
cw_fire_l fire_l 0 10f
cfire fire 0 225f

.control
set wr_singlescale
set wr_vecnames
save v(coil) v(rail) v(fire)
@RUNS@
.endc
.end
