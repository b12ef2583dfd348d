StrongARM input offset under mismatch
.param period=1u
.param vtap=1.698
.param span=24m
.param ramp=48u
.param start=3u
.csparam period={period}
.csparam start={start}
.csparam ramp={ramp}
.csparam vdda_level={vdd}
.csparam vddl_level={vlogic}

* Feed the comparator and the clock shifter from separate VDDA sources
vdut vdut 0 {vdd}
vclk vclk 0 {vdd}
vddl vddl 0 {vlogic}

* Clock at 1 MHz through the shifter
vclkin clksrc 0 pulse(0 {vlogic} {period/2} 2n 2n {period/2-2n} {period})
rclkin clksrc clkl 1k
xshift vclk vddl 0 clkl clka clkab level_up

* Load the clock with four more comparators (90 fF) and its wire (150 fF)
cclk clka 0 240f

* Drive INN from tap 3 through the string's resistance, with its MIM capacitor
vtap tapsrc 0 {vtap}
rtap tapsrc inn 39k
xctap inn 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1

* Ramp the rail 1 mV a clock period, a quarter step off the tap, so that no edge
* samples a zero difference, where a symmetric latch can stay balanced in simulation.
.param phase=0.25m
vrail railsrc 0 pwl(0 {vtap-span+phase} {start} {vtap-span+phase} {start+ramp} {vtap+span+phase})
rrail railsrc inp 10
crail inp 0 47n

xdut vdut vddl 0 clka inp inn low strongarm

* Load LOW with one logic input
clow low 0 5f

* Use gear integration, because the trapezoidal rule rings on the latch outputs
* at large steps and can fake a decision. Tighten reltol to 1e-4, because at the default
* the decisions near the threshold moved the mean offset by 2 mV.
.option method=gear reltol=1e-4

.control
save v(low) v(inp) v(inn) i(vdut)
let stop = start + ramp + period
tran 20n $&stop
let diff = v(inp) - v(inn)

* Find the first decision that clears LOW
let half = vddl_level/2
let lowstart = -1
meas tran lowstart find v(low) at=$&start
if lowstart < half
  echo "offset.sp: LOW already clear at the ramp start, so offset_mv is beyond -24 mV"
  quit 1
end
let tflip = -1
meas tran tflip when v(low)=$&half fall=1 td=$&start
if tflip < 0
  echo "offset.sp: LOW never cleared, so offset_mv is beyond +24 mV or the comparator is stuck"
  quit 1
end
if tflip < start + 2*period
  echo "offset.sp: LOW cleared as the ramp started, so offset_mv is beyond -23 mV"
  quit 1
end

* Take the threshold halfway between that clock edge and the one before
let edge = period/2 + floor((tflip - period/2)/period)*period
let before = edge - period
let dnow = 1
let dbefore = 1
meas tran dnow find diff at=$&edge
meas tran dbefore find diff at=$&before
if abs(dnow) > 0.5 or abs(dbefore) > 0.5
  echo "offset.sp: no input difference found at the deciding edge for offset_mv"
  quit 1
end
let offset = 1e3*(dnow + dbefore)/2
echo "offset_mv = $&offset"

* Integrate the comparator's VDDA charge over ten decisions
let qdut = 1
meas tran qdut integ i(vdut) from=2.4u to=12.4u
if qdut >= 0
  echo "offset.sp: no VDDA charge found for energy_pj"
  quit 1
end
let energy = -qdut*vdda_level/10*1e12
echo "energy_pj = $&energy"
.endc
.end
