Coil dropout and return in antiphase with rail 5 watched

.include ../spice/rectifier.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

* Coil whose EMF runs for three cycles, drops out for four and returns inverted, each change
* at a zero of the EMF
bemf emf vmid v = 0.04 * sin(2 * pi * 125k * time) * (time < 24u ? 1 : (time < 56u ? 0 : -1))
rcoil emf coilr 2.28
lcoil coilr coil 58u
ctune coil vmid 27.95n
ikick coil vmid pwl(0 0 1n 1.855 11n 1.855 12n 0)

* Rails 1 to 4 start 10 mV above this corner's taps and rail 5 30 mV below, set by the start
* state, so the logic moves to rail 5 and keeps it
.include include/rails.spice
.param rail_start1=1.5 rail_start2=1.5 rail_start3=1.5 rail_start4=1.5 rail_start5=1.5
.ic v(rail1)={rail_start1} v(rail2)={rail_start2} v(rail3)={rail_start3}
.ic v(rail4)={rail_start4} v(rail5)={rail_start5}

vclk clksrc 0 pulse(0 {vlogic} 0.25u 2n 2n 498n 1u)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 1u 0 1.005u {vlogic})
rrst rstsrc rst_n 1k
vtrim2 trim2src 0 {vdd}
rtrim2 trim2src trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdda vddl 0 vmid coil rail1 rail2 rail3 rail4 rail5 clk rst_n trim0 trim1 trim2 rectifier

* StrongARM output latches as the rails start
.ic v(xdut.xsa1.q)=0 v(xdut.xsa1.qb)={vdd} v(xdut.xsa2.q)=0 v(xdut.xsa2.qb)={vdd}
.ic v(xdut.xsa3.q)=0 v(xdut.xsa3.qb)={vdd} v(xdut.xsa4.q)=0 v(xdut.xsa4.qb)={vdd}
.ic v(xdut.xsa5.q)={vdd} v(xdut.xsa5.qb)=0

* Integration controls, as in regulate
.param max_step = 8n
.csparam max_step = {max_step}
.options klu trtol=1

.control
let start_offsets = 0.01 * unitvec(5)
let start_offsets[4] = -0.03
.include include/start.spice

save v(coil) v(vdda) v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) i(vdda) i(vddl)
+ v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ v(xdut.xstage.gn1) v(xdut.xstage.gn2) v(xdut.xstage.gn3) v(xdut.xstage.gn4) v(xdut.xstage.gn5)
tran 1n 120u 0 $&max_step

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

* COIL minus RAIL at every gate midpoint on the way up
let half = v(vdda)[0] / 2
let closings = 0
let wide = 0
let worst = 0
foreach rail 1 2 3 4 5
  let high = v(xdut.xstage.gn$rail) gt half
  let last = length(high) - 1
  let rises = (high[1,last] - high[0,last-1]) gt 0
  let count = mean(rises) * length(rises)
  let gap = v(coil) - v(rail$rail)
  let k = 1
  while k le count
    meas tran closed_at when v(xdut.xstage.gn$rail)=$&half rise=$&k
    meas tran closed_gap find gap at=closed_at
    let gap_mv = 1000 * closed_gap
    echo rail $rail closed at $&closed_at s with COIL minus RAIL $&gap_mv mV
    let wide = wide + (abs(gap_mv) gt 40)
    let larger = abs(gap_mv) gt abs(worst)
    let worst = larger * gap_mv + (1 - larger) * worst
    let k = k + 1
  end
  let closings = closings + count
end
echo "antiphase_closings = $&closings"
echo "antiphase_wide_closings = $&wide"
echo "antiphase_worst_mv = $&worst"
.endc
.end
