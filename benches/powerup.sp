Power-up with VDDL, VMID and the coil live

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* VDDA ramps last, against the stated order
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
vw1 w1src 0 {vlogic}
rw1 w1src watch1 1k
rcharge charge 0 1k
rrst rst_n 0 1k

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 rail5 tap1 tap2 tap3 tap4 tap5
+ watch1 0 0 0 0 charge rst_n fire stop power_stage

.control
save v(vdda) v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(xstage.gp5)
+ v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(xstage.gn5)
tran 5n 20u 0 20n

* Count gates past their midpoint once VDDA is past half its final value
let powerup_gates_on = 0
foreach rail 1 2 3 4 5
  let above = v(xstage.gn$rail) - v(vdda) / 2
  let below = v(vdda) / 2 - v(xstage.gp$rail)
  meas tran worst_n_$rail max above from=5u to=20u
  meas tran worst_p_$rail max below from=5u to=20u
  let powerup_gates_on = powerup_gates_on + (worst_n_$rail gt 0) + (worst_p_$rail gt 0)
end
echo "powerup_gates_on = $&powerup_gates_on"
.endc
.end
