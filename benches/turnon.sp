Rail switch turn-on at each rail level

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails set 30 mV below this corner's taps by the start state, with ammeters at the switch side
.include include/rails.spice
vamp1 pin1 rail1 0
vamp2 pin2 rail2 0
vamp3 pin3 rail3 0
vamp4 pin4 rail4 0
vamp5 pin5 rail5 0
.param rail_start1=1.5 rail_start2=1.5 rail_start3=1.5 rail_start4=1.5 rail_start5=1.5
.ic v(rail1)={rail_start1} v(rail2)={rail_start2} v(rail3)={rail_start3}
.ic v(rail4)={rail_start4} v(rail5)={rail_start5}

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

* Integration controls from the time-step study in the design notes. Keep trtol at 1,
* because at its default of 7 the trapezoidal steps at the fast corner rang FIRE above VDDA and
* lost rail visits.
.param max_step = 8n
.csparam max_step = {max_step}
.options klu trtol=1

.control
let start_offsets = -0.03 * unitvec(5)
.include include/start.spice

save v(coil) v(fire) v(stop) v(vdda) i(vdda) i(vddl) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) i(vamp1) i(vamp2) i(vamp3) i(vamp4) i(vamp5)
+ v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(xstage.gn5)
+ v(vtn1) v(vtn2) v(vtn3) v(vtn4) v(vtn5)
tran 1n 38.5u 0 $&max_step

* Rails against their taps at the start
foreach rail 1 2 3 4 5
  let offset = 1000 * (v(rail$rail)[0] - v(tap$rail)[0])
  echo start_offset{$rail}_mv = $&offset
end

* Largest supply current in the first 100 ns
let supply_a = abs(i(vdda))
let supply_l = abs(i(vddl))
meas tran start_a max supply_a from=0 to=100n
meas tran start_l max supply_l from=0 to=100n
let start_current_ma = 1000 * (start_a + start_l + abs(start_a - start_l)) / 2
echo "start_current_ma = $&start_current_ma"

let errors = vector(5)
let energies = vector(5)
let charges = vector(5)
let stop_high = 0
let half = v(vdda)[0] / 2
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let begin = index * 8u + 1.5u
  let finish = index * 8u + 5.5u

* Switch past its threshold
  let drive = v(xstage.gn$rail) - v(vtn$rail)
  meas tran on_$rail when drive=0 rise=1 from=$&begin to=$&finish
  let gap = v(coil) - v(rail$rail)
  meas tran error_$rail find gap at=on_$rail
  let errors[$&index] = error_$rail
  let shown = 1000 * error_$rail
  echo rail_error{$rail}_mv = $&shown

* Stop must be low when fire rises
  meas tran fire_$rail when v(fire)=$&half rise=1 from=$&begin to=$&finish
  meas tran stop_$rail find v(stop) at=fire_$rail
  let stop_high = stop_high + (stop_$rail gt half)

* Energy dumped across the switch in the visit
  let loss = gap * i(vamp$rail)
  meas tran energy_$rail integ loss from=$&begin to=$&finish
  let energies[$&index] = energy_$rail

* Charge delivered in the visit
  meas tran delivered_$rail integ i(vamp$rail) from=$&begin to=$&finish
  let charges[$&index] = delivered_$rail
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
let visit_charge_nc = 1e9 * vecmin(charges)
echo "error_mv = $&error_mv"
echo "stop_high_at_fire = $&stop_high"
echo "visit_energy_pj = $&visit_energy_pj"
echo "visit_charge_nc = $&visit_charge_nc"
.endc
.end
