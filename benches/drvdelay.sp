Switch driver delay into the rail switch gate

* Supplies, VDDA ramped with a real edge
vdda vdda 0 pwl(0 0 100n {vdd})
vddl vddl 0 {vlogic}

* Logic inputs from VDDL through the logic's output impedance: watched, charging
* and out of reset from 0.3 us
.param te = 5n
vlogic_on logic_on 0 pwl(0 0 0.3u 0 {0.3u + te} {vlogic})
rwatch logic_on watch 1k
rcharge logic_on charge 1k
rrst logic_on rst_n 1k

* FIRE and STOP from the comparators, each with a real edge through a small source
* resistance. STOP stays low until the switch has closed.
.param tfire = 1u tstop = 1.5u tedge = 2n
.csparam tfire = {tfire}
.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}
vfire firesrc 0 pwl(0 0 {tfire} 0 {tfire + tedge} {vdd})
rfire firesrc fire 100
vstop stopsrc 0 pwl(0 0 {tstop} 0 {tstop + tedge} {vdd})
rstop stopsrc stop 100

x1 vdda vddl 0 watch charge rst_n fire stop gn sel switch_driver

* Load GN with the rail 5 switch and its wire, drain and source held at the top
* rail, where the threshold is highest
.include include/thresholds.spice
vcoil coil 0 1.830
xswitch coil gn vr5 0 sky130_fd_pr__nfet_05v0_nvt w=3150 l=0.9 nf=36
+ ad=456.75 as=482.13 pd=3160.44 ps=3336.02
cwire gn 0 50f

* Load SEL with both mux gates and their wire
csel sel 0 40f

* Integration controls
.param max_step = 0.1n
.csparam max_step = {max_step}

.control
save v(fire) v(stop) v(gn) v(vtn5)
tran 0.02n 2u 0 $&max_step

let drive = v(gn) - v(vtn5)
let fired = -1
let closed = -1
let stopped = -1
let opened = -1
let early = 1
meas tran fired when v(fire)=$&vhalf rise=1
meas tran closed when drive=0 rise=1 from=$&tfire
meas tran stopped when v(stop)=$&vhalf rise=1
meas tran opened when drive=0 fall=1 from=$&tstop
meas tran early max drive from=0.5u to=$&tfire
if early > 0
  echo "benches/drvdelay.sp: GN past the threshold before FIRE, no delay_ns"
  quit 1
end
if fired < 0
  echo "benches/drvdelay.sp: FIRE never rose, no delay_ns"
  quit 1
end
if closed < 0
  echo "benches/drvdelay.sp: GN never reached the threshold, no delay_ns"
  quit 1
end
if opened < 0
  echo "benches/drvdelay.sp: GN never fell below the threshold, no open_ns"
  quit 1
end

let threshold_v = v(vtn5)[length(v(vtn5)) - 1]
let delay_ns = (closed - fired) * 1e9
let open_ns = (opened - stopped) * 1e9
echo "threshold_v = $&threshold_v"
echo "delay_ns = $&delay_ns"
echo "open_ns = $&open_ns"
.endc
.end
