Rail comparator trip point against its tap

.param slope=0.2
.param below=60m
.param settle=3u
.param tend={settle + 2*below/slope*1u + 200n}
.csparam vhalf={vdd/2}
.csparam tend={tend}
.csparam settle={settle}

* Ramp the supply first
vdd vdda 0 pwl(0 0 100n {vdd})

* Rails 1 and 5 charging through their switches at the expected slope, each seen through the
* rail mux, from 60 mV below the tap to 60 mV above it
vrail1 rail1 0 pwl(0 0 200n 0 400n {1.566-below} {settle} {1.566-below} {settle+2*below/slope*1u} {1.566+below})
vrail5 rail5 0 pwl(0 0 200n 0 400n {1.830-below} {settle} {1.830-below} {settle+2*below/slope*1u} {1.830+below})
rmux1 rail1 ac1 4k
rmux5 rail5 ac5 4k

* Taps through the string's resistance, their capacitor and the tap mux
vtap1 tapsrc1 0 pwl(0 0 200n 0 400n 1.566)
vtap5 tapsrc5 0 pwl(0 0 200n 0 400n 1.830)
rstring1 tapsrc1 tap1 26k
rstring5 tapsrc5 tap5 26k
ctap1 tap1 0 2p
ctap5 tap5 0 2p
rtmux1 tap1 dc1 4k
rtmux5 tap5 dc5 4k

xcmp1 vdda 0 ac1 dc1 stop1 slope_comparator
xcmp5 vdda 0 ac5 dc5 stop5 slope_comparator

* Load STOP with the five drivers' inputs and its wire
cstop1 stop1 0 80f
cstop5 stop5 0 80f

* Halving the maximum step from 2 to 1 ns moved the trip by under 0.01 mV.
.control
save v(rail1) v(rail5) v(stop1) v(stop5) v(tapsrc1) v(tapsrc5)
tran 0.5n $&tend 0 2n

* Rail minus tap when STOP rises, worst signed of the two rails
let worst = 0
foreach rail 1 5
  let trip = -1
  let early = 0
  meas tran trip when v(stop$rail)=$&vhalf rise=1 from=$&settle
  meas tran early max v(stop$rail) from=2u to=$&settle
  if early > vhalf
    echo "benches/railtrip.sp: STOP high before the rail $rail ramp, no trip_mv"
    quit 1
  end
  if trip < 0
    echo "benches/railtrip.sp: STOP never rose on rail $rail, no trip_mv"
    quit 1
  end
  let gap = v(rail$rail) - v(tapsrc$rail)
  meas tran error_$rail find gap at=$&trip
  let shown = 1000*error_$rail
  echo "rail $rail trips $&shown mV from its tap"
  if abs(error_$rail) > abs(worst)
    let worst = error_$rail
  end
end
let trip_mv = 1000*worst
echo "trip_mv = $&trip_mv"
.endc
.end
