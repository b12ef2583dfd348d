Slope comparator common-mode sweep

.param cm=1.66 slope=0.55 below=0.3 above=0.1
.param tramp=2u
.param tend={tramp + (below+above)/slope*1u + 50n}
.csparam vhalf={vdd/2}
.csparam tend={tend}
.csparam tramp={tramp}

* Ramp the supply first and the inputs after it
vdd vdda 0 pwl(0 0 100n {vdd})
x1 vdda 0 ac dc out slope_comparator

* Load with a switch driver input and its wire
cload out 0 30f

* Drive AC from the coil, a low impedance
vcoil coil 0 pwl(0 0 200n 0 400n {cm-below} {tramp} {cm-below} {tramp+(below+above)/slope*1u} {cm+above})
rcoil coil ac 10

* Drive DC through the tap string and the mux
vlevel tapsource 0 pwl(0 0 200n 0 400n {cm})
rstring tapsource tap 26k
ctap tap 0 2p
rmux tap dc 4k

.control
save v(out) v(ac) v(tapsource) vdd#branch
let levels = vector(6)
let levels[0] = 1.66
let levels[1] = 1.45
let levels[2] = 1.55
let levels[3] = 1.75
let levels[4] = 1.85
let levels[5] = 1.95
let currents = vector(6)
let delays = vector(6)
let index = 0

* Run each common mode from a fresh supply ramp
while index < 6
  let common = levels[index]
  alterparam cm = $&common
  reset
  tran 0.5n $&tend 0 2n

  let tx = -1
  let tout = -1
  let idle = 1
  let early = 0
  meas tran tx when v(ac)=v(tapsource) rise=1 from=$&tramp
  meas tran tout when v(out)=$&vhalf rise=1 from=$&tramp
  meas tran idle avg vdd#branch from=1.5u to=2u
  meas tran early max v(out) from=1.5u to=$&tramp
  if tx < 0
    echo "benches/cmsweep.sp: AC never crossed DC at $&common V, no residual_ns"
    quit 1
  end
  if tout < 0
    echo "benches/cmsweep.sp: OUT never rose at $&common V, no residual_ns"
    quit 1
  end
  if early > vhalf
    echo "benches/cmsweep.sp: OUT high before the ramp at $&common V, no residual_ns"
    quit 1
  end
  if idle > -1u
    echo "benches/cmsweep.sp: no supply current at $&common V, no current_dev_pct"
    quit 1
  end

  let currents[index] = -idle*1e6
  let delays[index] = (tout - tx)*1e9
  let shown_current = currents[index]
  let shown_delay = delays[index]
  echo "common mode $&common V  delay $&shown_delay ns  current $&shown_current uA"
  let index = index + 1
end

* Take the worst signed figures against 1.66 V
let deviations = 100*(currents - currents[0])/currents[0]
let high = maximum(deviations)
let low = minimum(deviations)
let current_dev_pct = high
if abs(low) > abs(high)
  let current_dev_pct = low
end
let high = maximum(delays)
let low = minimum(delays)
let residual_ns = high
if abs(low) > abs(high)
  let residual_ns = low
end
let current_ua = currents[0]
let delay_ns = delays[0]
echo "current_ua = $&current_ua"
echo "delay_ns = $&delay_ns"
echo "current_dev_pct = $&current_dev_pct"
echo "residual_ns = $&residual_ns"
.endc
.end
