Multi-rail rectifier regulation over 12 coil cycles

.include ../spice/rectifier.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails, 47 nF and 20 uA each, set 30 mV below this corner's taps by the start state
.include include/rails.spice
.param rail_start1=1.5 rail_start2=1.5 rail_start3=1.5 rail_start4=1.5 rail_start5=1.5
.ic v(rail1)={rail_start1} v(rail2)={rail_start2} v(rail3)={rail_start3}
.ic v(rail4)={rail_start4} v(rail5)={rail_start5}

* Clock, reset and trim code 4 from the bench
vclk clksrc 0 pulse(0 {vlogic} 0.25u 2n 2n 498n 1u)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 1u 0 1.005u {vlogic})
rrst rstsrc rst_n 1k
vtrim2 trim2src 0 {vdd}
rtrim2 trim2src trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdda vddl 0 vmid coil rail1 rail2 rail3 rail4 rail5 clk rst_n trim0 trim1 trim2 rectifier

* StrongARM output latches holding low, as every rail starts below its tap
.ic v(xdut.xsa1.q)={vdd} v(xdut.xsa1.qb)=0 v(xdut.xsa2.q)={vdd} v(xdut.xsa2.qb)=0
.ic v(xdut.xsa3.q)={vdd} v(xdut.xsa3.qb)=0 v(xdut.xsa4.q)={vdd} v(xdut.xsa4.qb)=0
.ic v(xdut.xsa5.q)={vdd} v(xdut.xsa5.qb)=0

* Integration controls from the time-step study in the design notes. Keep trtol at 1,
* because at its default of 7 the trapezoidal steps at the fast corner rang FIRE above VDDA and
* lost rail visits. ngspice also sets it to 1 wherever an XSPICE device is present.
.param max_step = 8n
.csparam max_step = {max_step}
.options klu trtol=1

.control
let start_offsets = -0.03 * unitvec(5)
.include include/start.spice

save v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(coil) v(vmid)
+ v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ i(vdda) i(vddl) v(vdda) v(vddl)
tran 1n 96u 0 $&max_step

* Rails against their taps at the start
foreach rail 1 2 3 4 5
  let offset = 1000 * (v(rail$rail)[0] - v(xdut.tap$rail)[0])
  echo start_offset{$rail}_mv = $&offset
end

* Largest supply current in the first 100 ns
let supply_a = abs(i(vdda))
let supply_l = abs(i(vddl))
meas tran start_a max supply_a from=0 to=100n
meas tran start_l max supply_l from=0 to=100n
let start_current_ma = 1000 * (start_a + start_l + abs(start_a - start_l)) / 2
echo "start_current_ma = $&start_current_ma"

* Rail minus tap over the last five coil cycles
let window_lows = vector(5)
let window_highs = vector(5)
let in_window = 0
foreach rail 1 2 3 4 5
  let difference = v(rail$rail) - v(xdut.tap$rail)
  meas tran low_$rail min difference from=56u to=96u
  meas tran high_$rail max difference from=56u to=96u
  let above_mid = v(rail$rail) - v(vmid)
  meas tran mean_$rail avg above_mid from=56u to=96u
  let mean_mv = 1000 * mean_$rail
  echo rail_mean{$rail}_mv = $&mean_mv
  let index = $rail - 1
  let window_lows[index] = low_$rail
  let window_highs[index] = high_$rail
  let in_window = in_window + (low_$rail ge -0.06) * (high_$rail le 0.1)
end

* Power from both supplies over the same cycles
let power_a = -v(vdda) * i(vdda)
let power_l = -v(vddl) * i(vddl)
meas tran average_a avg power_a from=56u to=96u
meas tran average_l avg power_l from=56u to=96u

let rail_low_mv = 1000 * vecmin(window_lows)
let rail_high_mv = 1000 * vecmax(window_highs)
let quiescent_uw = 1e6 * (average_a + average_l)
let vdda_uw = 1e6 * average_a
let vddl_uw = 1e6 * average_l
meas tran coil_peak max v(coil) from=88u to=96u
let coil_peak_mv = 1000 * (coil_peak - 1.5)
echo "coil_peak_mv = $&coil_peak_mv"
echo "rail_low_mv = $&rail_low_mv"
echo "rail_high_mv = $&rail_high_mv"
echo "rails_in_window = $&in_window"
echo "quiescent_uw = $&quiescent_uw"
echo "vdda_uw = $&vdda_uw"
echo "vddl_uw = $&vddl_uw"

* Write each rail minus its tap for the datasheet's curves
foreach rail 1 2 3 4 5
  let minus$rail = 1000 * (v(rail$rail) - v(xdut.tap$rail))
end
set wr_singlescale
set wr_vecnames
wrdata rails_minus_taps.txt minus1 minus2 minus3 minus4 minus5
.endc
.end
