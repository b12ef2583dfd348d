Rail switch turn-on at each rail level

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails 30 mV below their nominal taps, with ammeters at the switch side
.include include/rails.spice
vamp1 pin1 rail1 0
vamp2 pin2 rail2 0
vamp3 pin3 rail3 0
vamp4 pin4 rail4 0
vamp5 pin5 rail5 0
.ic v(rail1)=1.536 v(rail2)=1.602 v(rail3)=1.668 v(rail4)=1.734 v(rail5)=1.800

* Taps from the reference at trim code 4
xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Watch each rail in turn, changed at the latest load time of the logic (8.9 us after the
* previous cycle's start), with charge set and reset released
.param tl = 0.9u
.param te = 5n
vw1 w1src 0 pwl(0 0 {tl} 0 {tl+te} {vlogic} {8u+tl} {vlogic} {8u+tl+te} 0)
vw2 w2src 0 pwl(0 0 {8u+tl} 0 {8u+tl+te} {vlogic} {16u+tl} {vlogic} {16u+tl+te} 0)
vw3 w3src 0 pwl(0 0 {16u+tl} 0 {16u+tl+te} {vlogic} {24u+tl} {vlogic} {24u+tl+te} 0)
vw4 w4src 0 pwl(0 0 {24u+tl} 0 {24u+tl+te} {vlogic} {32u+tl} {vlogic} {32u+tl+te} 0)
vw5 w5src 0 pwl(0 {vlogic} {tl} {vlogic} {tl+te} 0 {32u+tl} 0 {32u+tl+te} {vlogic})
rw1 w1src watch1 1k
rw2 w2src watch2 1k
rw3 w3src watch3 1k
rw4 w4src watch4 1k
rw5 w5src watch5 1k
vcharge chargesrc 0 pwl(0 0 {tl} 0 {tl+te} {vlogic})
rcharge chargesrc charge 1k
vrst rstsrc 0 pwl(0 0 0.5u 0 {0.5u+te} {vlogic})
rrst rstsrc rst_n 1k

xstage vdda vddl 0 coil pin1 pin2 pin3 pin4 pin5 tap1 tap2 tap3 tap4 tap5
+ watch1 watch2 watch3 watch4 watch5 charge rst_n fire stop power_stage

* Switch thresholds with body effect
.include include/thresholds.spice

.control
save v(coil) v(fire) v(stop) v(vdda)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) i(vamp1) i(vamp2) i(vamp3) i(vamp4) i(vamp5)
+ v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(xstage.gp5)
+ v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(xstage.gn5)
+ v(vtp1) v(vtp2) v(vtp3) v(vtp4) v(vtp5) v(vtn1) v(vtn2) v(vtn3) v(vtn4) v(vtn5)
tran 2n 38.5u 0 10n

let errors = vector(5)
let energies = vector(5)
let stop_high = 0
let half = v(vdda)[0] / 2
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let begin = index * 8u + 1.5u
  let finish = index * 8u + 5.5u

* First switch transistor past its threshold
  let pdrive = v(vtp$rail) - v(xstage.gp$rail)
  let ndrive = v(xstage.gn$rail) - v(vtn$rail)
  let drive = (pdrive + ndrive + abs(pdrive - ndrive)) / 2
  meas tran on_$rail when drive=0 rise=1 from=$&begin to=$&finish
  let gap = v(coil) - v(rail$rail)
  meas tran error_$rail find gap at=on_$rail
  let errors[$&index] = error_$rail

* Stop must be low when fire rises
  meas tran fire_$rail when v(fire)=$&half rise=1 from=$&begin to=$&finish
  meas tran stop_$rail find v(stop) at=fire_$rail
  let stop_high = stop_high + (stop_$rail gt half)

* Energy dumped across the switch in the visit
  let loss = gap * i(vamp$rail)
  meas tran energy_$rail integ loss from=$&begin to=$&finish
  let energies[$&index] = energy_$rail
end

let largest = vecmax(abs(errors))
let error_mv = 0
foreach rail 1 2 3 4 5
  let index = $rail - 1
  if abs(errors[$&index]) = largest
    let error_mv = 1000 * errors[$&index]
  end
end
let visit_energy_pj = 1e12 * vecmax(energies)
echo "error_mv = $&error_mv"
echo "stop_high_at_fire = $&stop_high"
echo "visit_energy_pj = $&visit_energy_pj"
.endc
.end
