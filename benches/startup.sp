Reference and comparator bias start-up

.include ../spice/reference.spice

* Hold the mid rail
vmid vmid 0 1.5

* Ramp the supply of one reference and both comparators
.param tramp = 10u
vramp vddr 0 pwl(0 0 {tramp} {vdd})

* Start one reference by the ramp, trim code 4
xramp vddr 0 vmid 0 0 vddr ra1 ra2 ra3 ra4 ra5 reference

* Hold the other at zero current on a steady supply, released at time zero
vsteady vdds 0 {vdd}
xheld vdds 0 vmid 0 0 vdds rb1 rb2 rb3 rb4 rb5 reference
vhold hold 0 pwl(0 {vdd} 10n 0)
vholdb holdb 0 pwl(0 0 10n {vdd})
rhold hold holdg 1k
rholdb holdb holdbg 1k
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
clb1 rb1 0 20f
clb2 rb2 0 20f
clb3 rb3 0 20f
clb4 rb4 0 20f
clb5 rb5 0 20f

* Power both comparators from the ramp, each through its own ammeter
vampcoil vddr vddcoil 0
vamprail vddr vddrail 0
vinac inac 0 1.58
vindc indc 0 1.62
rcoilac inac coilac 50
rcoildc indc coildc 5k
rrailac inac railac 5k
rraildc indc raildc 20k
xcoilcmp vddcoil 0 coilac coildc fire slope_comparator
xrailcmp vddrail 0 railac raildc stop slope_comparator
cfire fire 0 30f
cstop stop 0 30f

.control
save v(vddr) v(vdds) v(vmid) v(ra1) v(ra2) v(ra3) v(ra4) v(ra5) v(rb1) v(rb2) v(rb3) v(rb4) v(rb5) i(vampcoil) i(vamprail)
tran 10n 100u

* Find the supply's 90 % point
let level = 0.9*v(vdds)[0]
meas tran t90 when v(vddr)=$&level rise=1

* Find when each tap last leaves 1 % of its final step above the mid rail
let last = length(v(vddr)) - 1
let dev1 = abs(v(ra1) - v(ra1)[last]) - 0.01*(v(ra1)[last] - v(vmid)[last])
let dev2 = abs(v(ra2) - v(ra2)[last]) - 0.01*(v(ra2)[last] - v(vmid)[last])
let dev3 = abs(v(ra3) - v(ra3)[last]) - 0.01*(v(ra3)[last] - v(vmid)[last])
let dev4 = abs(v(ra4) - v(ra4)[last]) - 0.01*(v(ra4)[last] - v(vmid)[last])
let dev5 = abs(v(ra5) - v(ra5)[last]) - 0.01*(v(ra5)[last] - v(vmid)[last])
meas tran ramp1 when dev1=0 cross=last
meas tran ramp2 when dev2=0 cross=last
meas tran ramp3 when dev3=0 cross=last
meas tran ramp4 when dev4=0 cross=last
meas tran ramp5 when dev5=0 cross=last
let held1 = abs(v(rb1) - v(rb1)[last]) - 0.01*(v(rb1)[last] - v(vmid)[last])
let held2 = abs(v(rb2) - v(rb2)[last]) - 0.01*(v(rb2)[last] - v(vmid)[last])
let held3 = abs(v(rb3) - v(rb3)[last]) - 0.01*(v(rb3)[last] - v(vmid)[last])
let held4 = abs(v(rb4) - v(rb4)[last]) - 0.01*(v(rb4)[last] - v(vmid)[last])
let held5 = abs(v(rb5) - v(rb5)[last]) - 0.01*(v(rb5)[last] - v(vmid)[last])
meas tran hold1 when held1=0 cross=last
meas tran hold2 when held2=0 cross=last
meas tran hold3 when held3=0 cross=last
meas tran hold4 when held4=0 cross=last
meas tran hold5 when held5=0 cross=last

* Find when each comparator's current last leaves 2 % of its final value
let coil = i(vampcoil)
let rail = i(vamprail)
let coildev = abs(coil - coil[last]) - 0.02*abs(coil[last])
let raildev = abs(rail - rail[last]) - 0.02*abs(rail[last])
meas tran coilbias when coildev=0 cross=last
meas tran railbias when raildev=0 cross=last

* Count the slowest from the 90 % point or from the release
let ramp_settle_us = 1e6*(max(max(max(ramp1, ramp2), max(ramp3, ramp4)), ramp5) - t90)
if ramp_settle_us < 0
  let ramp_settle_us = 0
end
let hold_settle_us = 1e6*max(max(max(hold1, hold2), max(hold3, hold4)), hold5)
let ref_settle_us = max(ramp_settle_us, hold_settle_us)
let bias_settle_us = 1e6*(max(coilbias, railbias) - t90)
if bias_settle_us < 0
  let bias_settle_us = 0
end
let coil_bias_ua = 1e6*coil[last]
let rail_bias_ua = 1e6*rail[last]
print ramp_settle_us hold_settle_us ref_settle_us
print bias_settle_us coil_bias_ua rail_bias_ua
.endc
