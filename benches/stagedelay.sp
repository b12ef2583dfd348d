Power stage delay from FIRE to each switch

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails 30 mV below their taps
.include include/rails.spice
.ic v(rail1)=1.536 v(rail2)=1.602 v(rail3)=1.668 v(rail4)=1.734 v(rail5)=1.800

* Taps at their nominal levels through the string's source impedance
vt1 tapsrc1 0 1.566
vt2 tapsrc2 0 1.632
vt3 tapsrc3 0 1.698
vt4 tapsrc4 0 1.764
vt5 tapsrc5 0 1.830
rt1 tapsrc1 tap1 26k
rt2 tapsrc2 tap2 26k
rt3 tapsrc3 tap3 26k
rt4 tapsrc4 tap4 26k
rt5 tapsrc5 tap5 26k
ct1 tap1 0 2p
ct2 tap2 0 2p
ct3 tap3 0 2p
ct4 tap4 0 2p
ct5 tap5 0 2p

* Watch each rail in turn at the latest load time, with charge set and reset released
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

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 rail5 tap1 tap2 tap3 tap4 tap5
+ watch1 watch2 watch3 watch4 watch5 charge rst_n fire stop power_stage

* Switch thresholds with body effect
.include include/thresholds.spice

* Integration controls as in turnon
.param max_step = 8n
.csparam max_step = {max_step}
.options klu trtol=1

.control
save v(fire) v(vdda) v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(xstage.gn5)
+ v(vtn1) v(vtn2) v(vtn3) v(vtn4) v(vtn5)
tran 1n 38.5u 0 $&max_step

* Delay from FIRE through VDDA/2 to each switch past its threshold
let delays = vector(5)
let half = v(vdda)[0] / 2
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let begin = index * 8u + 1.5u
  let finish = index * 8u + 5.5u
  let fired = -1
  let closed = -1
  meas tran fired when v(fire)=$&half rise=1 from=$&begin to=$&finish
  let drive = v(xstage.gn$rail) - v(vtn$rail)
  meas tran closed when drive=0 rise=1 from=$&begin to=$&finish
  if fired < 0
    echo "benches/stagedelay.sp: FIRE never rose for rail $rail, no delay_ns"
    quit 1
  end
  if closed < fired
    echo "benches/stagedelay.sp: switch $rail never closed after FIRE, no delay_ns"
    quit 1
  end
  let delays[index] = 1e9 * (closed - fired)
  let shown = delays[index]
  echo rail_delay{$rail}_ns = $&shown
end
let delay_ns = vecmax(delays)
echo "delay_ns = $&delay_ns"
.endc
.end
