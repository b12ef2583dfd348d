Reference and comparator bias start-up

.include ../spice/reference.spice

* Hold the mid rail
vmid vmid 0 1.5

* Supplies: a fast ramp, a slow ramp and a steady supply
vramp vddr 0 pwl(0 0 10u {vdd})
vslow vddq 0 pwl(0 0 1m {vdd})
vsteady vdds 0 {vdd}

* References at trim code 4: one on each ramp, one held at zero current on the steady supply
xramp vddr 0 vmid 0 0 vddr ra1 ra2 ra3 ra4 ra5 reference
xslowref vddq 0 vmid 0 0 vddq rq1 rq2 rq3 rq4 rq5 reference
xheld vdds 0 vmid 0 0 vdds rb1 rb2 rb3 rb4 rb5 reference

* Release signals for every forced state, at 10 ns
vhold hold 0 pwl(0 {vdd} 10n 0)
vholdb holdb 0 pwl(0 0 10n {vdd})
rhold hold holdg 1k
rholdb holdb holdbg 1k

* Hold the reference loop at zero current
xclampp vdds holdbg clampp vdds sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
rclampp clampp xheld.xbias.pgate 2k
xclampn xheld.xbias.drive holdg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Load each tap with a StrongARM input and the tap mux
cla1 ra1 0 20f
cla2 ra2 0 20f
cla3 ra3 0 20f
cla4 ra4 0 20f
cla5 ra5 0 20f
clq1 rq1 0 20f
clq2 rq2 0 20f
clq3 rq3 0 20f
clq4 rq4 0 20f
clq5 rq5 0 20f
clb1 rb1 0 20f
clb2 rb2 0 20f
clb3 rb3 0 20f
clb4 rb4 0 20f
clb5 rb5 0 20f

* Comparator inputs as in the macro: coil and rail instances
vinac inac 0 1.58
vindc indc 0 1.62

* Both comparators on the fast ramp, each through its own ammeter
vampcoil vddr vddcoil 0
vamprail vddr vddrail 0
rcoilac inac coilac 50
rcoildc indc coildc 5k
rrailac inac railac 5k
rraildc indc raildc 20k
xcoilcmp vddcoil 0 coilac coildc fire slope_comparator
xrailcmp vddrail 0 railac raildc stop slope_comparator
cfire fire 0 30f
cstop stop 0 30f

* Both comparators on the slow ramp
vampcoilq vddq vddcoilq 0
vamprailq vddq vddrailq 0
rcoilacq inac coilacq 50
rcoildcq indc coildcq 5k
rrailacq inac railacq 5k
rraildcq indc raildcq 20k
xcoilq vddcoilq 0 coilacq coildcq fireq slope_comparator
xrailq vddrailq 0 railacq raildcq stopq slope_comparator
cfireq fireq 0 30f
cstopq stopq 0 30f

* Both comparators on the steady supply with the bias node held at VDDA, which cuts off the
* PMOS tail and the slope front end's bias
vampcoilh vdds vddcoilh 0
vamprailh vdds vddrailh 0
rcoilach inac coilach 50
rcoildch indc coildch 5k
rrailach inac railach 5k
rraildch indc raildch 20k
xcoilh vddcoilh 0 coilach coildch fireh slope_comparator
xrailh vddrailh 0 railach raildch stoph slope_comparator
cfireh fireh 0 30f
cstoph stoph 0 30f
xholdcoilh vddcoilh holdbg xcoilh.bias vddcoilh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xholdrailh vddrailh holdbg xrailh.bias vddrailh sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Both comparators on the steady supply with the bias node held at VSS, which cuts off every
* NMOS tail
vampcoill vdds vddcoill 0
vamprailll vdds vddraill 0
rcoilacl inac coilacl 50
rcoildcl indc coildcl 5k
rrailacl inac railacl 5k
rraildcl indc raildcl 20k
xcoill vddcoill 0 coilacl coildcl firel slope_comparator
xraill vddraill 0 railacl raildcl stopl slope_comparator
cfirel firel 0 30f
cstopl stopl 0 30f
xholdcoill xcoill.bias holdg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xholdraill xraill.bias holdg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Gear integration, because trapezoidal steps leave the supply currents ringing from step to
* step about a settled value, which reads as a late start
.options method=gear

.control
save v(vddr) v(vddq) v(vdds) v(vmid)
+ v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(rq1) v(rq2) v(rq3) v(rq4) v(rq5)
+ v(rb1) v(rb2) v(rb3) v(rb4) v(rb5)
+ i(vampcoil) i(vamprail) i(vampcoilq) i(vamprailq)
+ i(vampcoilh) i(vamprailh) i(vampcoill) i(vamprailll)
tran 10n 1.1m 0 40n

* Find the supply points that each settling time counts from. The slow ramp counts from its
* 99 % point, because the bias currents follow the supply until the ramp ends.
let level = 0.9*v(vdds)[0]
meas tran t90 when v(vddr)=$&level rise=1
let level = 0.99*v(vdds)[0]
meas tran t99 when v(vddq)=$&level rise=1
let last = length(v(vddr)) - 1

* Reference taps: when each last leaves 1 % of its final step above the mid rail
let worst_ramp = 0
let worst_slow = 0
let worst_held = 0
foreach tap 1 2 3 4 5
  let step = v(ra$tap)[last] - v(vmid)[last]
  let dev = abs(v(ra$tap) - v(ra$tap)[last]) - 0.01*step
  meas tran ramp_$tap when dev=0 cross=last
  let worst_ramp = max(worst_ramp, ramp_$tap)
  let step = v(rq$tap)[last] - v(vmid)[last]
  let dev = abs(v(rq$tap) - v(rq$tap)[last]) - 0.01*step
  meas tran slow_$tap when dev=0 cross=last
  let worst_slow = max(worst_slow, slow_$tap)
  let step = v(rb$tap)[last] - v(vmid)[last]
  let dev = abs(v(rb$tap) - v(rb$tap)[last]) - 0.01*step
  meas tran held_$tap when dev=0 cross=last
  let worst_held = max(worst_held, held_$tap)
end

* Comparator supply currents: when each last leaves 2 % of its final value
let worst_bias_ramp = 0
let worst_bias_slow = 0
let worst_bias_held = 0
foreach meter vampcoil vamprail
  let current = i($meter)
  let dev = abs(current - current[last]) - 0.02*abs(current[last])
  meas tran settle_$meter when dev=0 cross=last
  let worst_bias_ramp = max(worst_bias_ramp, settle_$meter)
end
foreach meter vampcoilq vamprailq
  let current = i($meter)
  let dev = abs(current - current[last]) - 0.02*abs(current[last])
  meas tran settle_$meter when dev=0 cross=last
  let worst_bias_slow = max(worst_bias_slow, settle_$meter)
end
foreach meter vampcoilh vamprailh vampcoill vamprailll
  let current = i($meter)
  let dev = abs(current - current[last]) - 0.02*abs(current[last])
  meas tran settle_$meter when dev=0 cross=last
  let worst_bias_held = max(worst_bias_held, settle_$meter)
end

* Each start counted from its own supply point or release, never below zero
let ramp_settle_us = max(0, 1e6*(worst_ramp - t90))
let slow_settle_us = max(0, 1e6*(worst_slow - t99))
let hold_settle_us = 1e6*worst_held
let ref_settle_us = max(max(ramp_settle_us, slow_settle_us), hold_settle_us)
let bias_ramp_us = max(0, 1e6*(worst_bias_ramp - t90))
let bias_slow_us = max(0, 1e6*(worst_bias_slow - t99))
let bias_held_us = 1e6*worst_bias_held
let bias_settle_us = max(max(bias_ramp_us, bias_slow_us), bias_held_us)

* Final currents, so that a comparator stuck off is seen
let coil_bias_ua = -1e6*i(vampcoil)[last]
let rail_bias_ua = -1e6*i(vamprail)[last]
let least_bias_ua = -1e6*max(max(max(i(vampcoil)[last], i(vamprail)[last]), max(i(vampcoilq)[last], i(vamprailq)[last])), max(max(i(vampcoilh)[last], i(vamprailh)[last]), max(i(vampcoill)[last], i(vamprailll)[last])))
print ramp_settle_us slow_settle_us hold_settle_us ref_settle_us
print bias_ramp_us bias_slow_us bias_held_us bias_settle_us
print coil_bias_ua rail_bias_ua least_bias_ua
.endc
