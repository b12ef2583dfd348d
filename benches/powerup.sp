Power-up with VDDL, VMID and the coil live

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* VDDA ramps last, against the recommended order
vdda vdda 0 pwl(0 0 10u {vdd})
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails at their nominal taps
.include include/rails.spice
.ic v(rail1)=1.566 v(rail2)=1.632 v(rail3)=1.698 v(rail4)=1.764 v(rail5)=1.830

xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Reset held low with rail 1 watched and charge low, as the logic leaves them
rw1 vddl watch1 1k
rcharge charge 0 1k
rrst rst_n 0 1k

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 rail5 tap1 tap2 tap3 tap4 tap5
+ watch1 0 0 0 0 charge rst_n fire stop power_stage

* Switch thresholds with body effect. The replica currents do not need VDDA.
.include include/thresholds.spice

* Integration controls
.param max_step = 5n
.csparam max_step = {max_step}
.options klu

.control
save v(vdda) i(vdda) v(vmid) v(rail1) v(rail2) v(rail3) v(rail4) v(rail5)
+ v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(xstage.gn5)
+ v(vtn1) v(vtn2) v(vtn3) v(vtn4) v(vtn5)
tran 1n 20u 0 $&max_step

* Charge each rail lost beyond its 20 uA sink, as a droop on 47 nF
let powerup_droop_uv = 0
foreach rail 1 2 3 4 5
  let droop = 1e6 * ((v(rail$rail)[0] - v(rail$rail)) - (v(vmid)[0] - v(vmid)) - 20u * time / 47n)
  meas tran droop_$rail max droop from=0 to=20u
  let powerup_droop_uv = (powerup_droop_uv + droop_$rail + abs(powerup_droop_uv - droop_$rail)) / 2
end
echo "powerup_droop_uv = $&powerup_droop_uv"

* Largest current into VDDA, zero when VDDA only sources current
let into_vdda = 1e6 * (i(vdda) + abs(i(vdda))) / 2
meas tran into_vdda_peak max into_vdda from=0 to=20u
let powerup_vdda_in_ua = into_vdda_peak
echo "powerup_vdda_in_ua = $&powerup_vdda_in_ua"

* Count switch gates past their own threshold
let powerup_gates_on = 0
foreach rail 1 2 3 4 5
  let drive = v(xstage.gn$rail) - v(vtn$rail)
  meas tran worst_$rail max drive from=0 to=20u
  let powerup_gates_on = powerup_gates_on + (worst_$rail gt 0)
end
echo "powerup_gates_on = $&powerup_gates_on"
.endc
.end
