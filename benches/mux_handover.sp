Analog mux disturbance at a SEL handover

* Supply with a real edge
vdda vdda 0 pwl(0 0 100n {vdd})

* Taps at VMID + k x 66 mV, each through the string's impedance with the string's own
* 40 x 40 um MIM capacitor
.param vmid = 1.5 step = 0.066
vsrc1 src1 0 {vmid + 1*step}
vsrc2 src2 0 {vmid + 2*step}
vsrc3 src3 0 {vmid + 3*step}
vsrc4 src4 0 {vmid + 4*step}
vsrc5 src5 0 {vmid + 5*step}
rstring1 src1 tap1 26k
rstring2 src2 tap2 26k
rstring3 src3 tap3 26k
rstring4 src4 tap4 26k
rstring5 src5 tap5 26k
xctap1 tap1 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xctap2 tap2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xctap3 tap3 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xctap4 tap4 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xctap5 tap5 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Rails, held by their 47 nF
vrail1 rail1 0 {vmid + 1*step}
vrail2 rail2 0 {vmid + 2*step}
vrail3 rail3 0 {vmid + 3*step}
vrail4 rail4 0 {vmid + 4*step}
vrail5 rail5 0 {vmid + 5*step}

* Both muxes on the same selects, as in the power stage
xtaps 0 sel1 sel2 sel3 sel4 sel5 tap1 tap2 tap3 tap4 tap5 tapsel analog_mux
xrails 0 sel1 sel2 sel3 sel4 sel5 rail1 rail2 rail3 rail4 rail5 railsel analog_mux

* Load TAPSEL with the rail comparator's DC input and its wire, and RAILSEL also
* with the rail comparator's AC capacitor (17 x 17 um MIM)
ctapsel tapsel 0 60f
crailsel railsel 0 660f

* Each SEL from the driver's own output pair, 0.42/8 up and 1.5/0.5 down, with
* the wire to both muxes
xup1 sel1 wa1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2 sel2 wa2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3 sel3 wa3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4 sel4 wa4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup5 sel5 wa5 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdown1 sel1 wa1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdown2 sel2 wa2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdown3 sel3 wa3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdown4 sel4 wa4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdown5 sel5 wa5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
csel1 sel1 0 30f
csel2 sel2 0 30f
csel3 sel3 0 30f
csel4 sel4 0 30f
csel5 sel5 0 30f

* Output pair inputs, timed from the WATCH edges as the driver's level shifter
* moves them. The new channel's node falls within about 1.5 ns, and the old one
* rises through the shifter's weak load. That ramp is drawn slower here than in
* the driver's schematic at 10, 50 and 90 % at every corner (50 % at 4.0, 5.2
* and 3.2 ns at tt, slow and fast), to hold the old channel on longer.
.param fall_start = 0.5n fall_end = 1.5n rise_start = 2n rise_end = 16n

* Handovers every period, covering every ordered pair of channels once:
* 1 2 1 3 1 4 1 5 2 3 2 4 2 5 3 4 3 5 4 5 1
.param first = 1.5u period = 1.6u
vwa1 wa1 0 pwl(0 0 {first+rise_start} 0 {first+rise_end} {vdd}
+ {first+1*period+fall_start} {vdd} {first+1*period+fall_end} 0
+ {first+2*period+rise_start} 0 {first+2*period+rise_end} {vdd}
+ {first+3*period+fall_start} {vdd} {first+3*period+fall_end} 0
+ {first+4*period+rise_start} 0 {first+4*period+rise_end} {vdd}
+ {first+5*period+fall_start} {vdd} {first+5*period+fall_end} 0
+ {first+6*period+rise_start} 0 {first+6*period+rise_end} {vdd}
+ {first+19*period+fall_start} {vdd} {first+19*period+fall_end} 0)
vwa2 wa2 0 pwl(0 {vdd} {first+fall_start} {vdd} {first+fall_end} 0
+ {first+1*period+rise_start} 0 {first+1*period+rise_end} {vdd}
+ {first+7*period+fall_start} {vdd} {first+7*period+fall_end} 0
+ {first+8*period+rise_start} 0 {first+8*period+rise_end} {vdd}
+ {first+9*period+fall_start} {vdd} {first+9*period+fall_end} 0
+ {first+10*period+rise_start} 0 {first+10*period+rise_end} {vdd}
+ {first+11*period+fall_start} {vdd} {first+11*period+fall_end} 0
+ {first+12*period+rise_start} 0 {first+12*period+rise_end} {vdd})
vwa3 wa3 0 pwl(0 {vdd} {first+2*period+fall_start} {vdd} {first+2*period+fall_end} 0
+ {first+3*period+rise_start} 0 {first+3*period+rise_end} {vdd}
+ {first+8*period+fall_start} {vdd} {first+8*period+fall_end} 0
+ {first+9*period+rise_start} 0 {first+9*period+rise_end} {vdd}
+ {first+13*period+fall_start} {vdd} {first+13*period+fall_end} 0
+ {first+14*period+rise_start} 0 {first+14*period+rise_end} {vdd}
+ {first+15*period+fall_start} {vdd} {first+15*period+fall_end} 0
+ {first+16*period+rise_start} 0 {first+16*period+rise_end} {vdd})
vwa4 wa4 0 pwl(0 {vdd} {first+4*period+fall_start} {vdd} {first+4*period+fall_end} 0
+ {first+5*period+rise_start} 0 {first+5*period+rise_end} {vdd}
+ {first+10*period+fall_start} {vdd} {first+10*period+fall_end} 0
+ {first+11*period+rise_start} 0 {first+11*period+rise_end} {vdd}
+ {first+14*period+fall_start} {vdd} {first+14*period+fall_end} 0
+ {first+15*period+rise_start} 0 {first+15*period+rise_end} {vdd}
+ {first+17*period+fall_start} {vdd} {first+17*period+fall_end} 0
+ {first+18*period+rise_start} 0 {first+18*period+rise_end} {vdd})
vwa5 wa5 0 pwl(0 {vdd} {first+6*period+fall_start} {vdd} {first+6*period+fall_end} 0
+ {first+7*period+rise_start} 0 {first+7*period+rise_end} {vdd}
+ {first+12*period+fall_start} {vdd} {first+12*period+fall_end} 0
+ {first+13*period+rise_start} 0 {first+13*period+rise_end} {vdd}
+ {first+16*period+fall_start} {vdd} {first+16*period+fall_end} 0
+ {first+17*period+rise_start} 0 {first+17*period+rise_end} {vdd}
+ {first+18*period+fall_start} {vdd} {first+18*period+fall_end} 0
+ {first+19*period+rise_start} 0 {first+19*period+rise_end} {vdd})

* Integration controls
.param max_step = 0.25n
.csparam max_step = {max_step}
.csparam first = {first}
.csparam period = {period}
.csparam vmid = {vmid}
.csparam step = {step}
.csparam tend = {first + 20*period}

.control
save v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tapsel) v(railsel) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
tran 0.1n $&tend 0 $&max_step

compose order values 1 2 1 3 1 4 1 5 2 3 2 4 2 5 3 4 3 5 4 5 1

* Deviation of each tap from its own level
let k = 1
while k <= 5
  let level = vmid + k*step
  let dev$&k = v(tap$&k) - level
  let k = k + 1
end

let disturbance_mv = 0
let settle_mv = 0
let rail_settle_mv = 0
let settle_ns = 0
let rail_settle_ns = 0
let break_ns = 1e3
let index = 0
while index < 20
  let outgoing = order[index]
  let incoming = order[index + 1]
  let begin = first + index*period
  let finish = begin + period - 10n
  let sample = begin + 1.3u
  let new_level = vmid + incoming*step

  * Find the largest excursion of any tap over this handover
  let worst = 0
  let worst_tap = 0
  let k = 1
  while k <= 5
    let high = -1
    let low = 1
    meas tran high max dev$&k from=$&begin to=$&finish
    meas tran low min dev$&k from=$&begin to=$&finish
    if high < -0.5
      echo "benches/mux_handover.sp: no maximum on TAP$&k, no disturbance_mv"
      quit 1
    end
    if low > 0.5
      echo "benches/mux_handover.sp: no minimum on TAP$&k, no disturbance_mv"
      quit 1
    end
    if abs(high) > abs(worst)
      let worst = high
      let worst_tap = k
    end
    if abs(low) > abs(worst)
      let worst = low
      let worst_tap = k
    end
    let k = k + 1
  end

  * Read both outputs 1.3 us after the handover
  let tap_out = -1
  let rail_out = -1
  meas tran tap_out find v(tapsel) at=$&sample
  meas tran rail_out find v(railsel) at=$&sample
  if tap_out < 0
    echo "benches/mux_handover.sp: no TAPSEL sample, no settle_mv"
    quit 1
  end
  if rail_out < 0
    echo "benches/mux_handover.sp: no RAILSEL sample, no rail_settle_mv"
    quit 1
  end

  * Find when each output last leaves 2 mV of its new level
  let tap_error = abs(v(tapsel) - new_level)
  let rail_error = abs(v(railsel) - new_level)
  let tap_settled = -1
  let rail_settled = -1
  meas tran tap_settled when tap_error=2m cross=last from=$&begin to=$&finish
  meas tran rail_settled when rail_error=2m cross=last from=$&begin to=$&finish
  if tap_settled < begin
    echo "benches/mux_handover.sp: TAPSEL never crossed 2 mV of its level, no settle_ns"
    quit 1
  end
  if rail_settled < begin
    echo "benches/mux_handover.sp: RAILSEL never crossed 2 mV of its level, no rail_settle_ns"
    quit 1
  end

  * Time the old select's fall and the new one's rise through 1.7 V
  let opened = -1
  let closed = -1
  meas tran opened when v(sel$&outgoing)=1.7 fall=1 from=$&begin
  meas tran closed when v(sel$&incoming)=1.7 rise=1 from=$&begin
  if opened < 0
    echo "benches/mux_handover.sp: SEL$&outgoing never fell, no break_ns"
    quit 1
  end
  if closed < 0
    echo "benches/mux_handover.sp: SEL$&incoming never rose, no break_ns"
    quit 1
  end

  let worst_mv = worst*1e3
  let tap_error_mv = (tap_out - new_level)*1e3
  let rail_error_mv = (rail_out - new_level)*1e3
  let gap_ns = (closed - opened)*1e9
  let tap_ns = (tap_settled - begin)*1e9
  let rail_ns = (rail_settled - begin)*1e9
  echo "handover $&outgoing to $&incoming: TAP$&worst_tap $&worst_mv mV, break $&gap_ns ns"
  echo "  TAPSEL within 2 mV after $&tap_ns ns, $&tap_error_mv mV off at 1.3 us"
  echo "  RAILSEL within 2 mV after $&rail_ns ns, $&rail_error_mv mV off at 1.3 us"

  if abs(worst_mv) > disturbance_mv
    let disturbance_mv = abs(worst_mv)
  end
  if abs(tap_error_mv) > settle_mv
    let settle_mv = abs(tap_error_mv)
  end
  if abs(rail_error_mv) > rail_settle_mv
    let rail_settle_mv = abs(rail_error_mv)
  end
  if tap_ns > settle_ns
    let settle_ns = tap_ns
  end
  if rail_ns > rail_settle_ns
    let rail_settle_ns = rail_ns
  end
  if gap_ns < break_ns
    let break_ns = gap_ns
  end
  let index = index + 1
end

echo "disturbance_mv = $&disturbance_mv"
echo "settle_mv = $&settle_mv"
echo "rail_settle_mv = $&rail_settle_mv"
echo "settle_ns = $&settle_ns"
echo "rail_settle_ns = $&rail_settle_ns"
echo "break_ns = $&break_ns"
.endc
.end
