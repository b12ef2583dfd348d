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

* Only rail 5 starts below its tap, so the logic moves to it and keeps it
.include include/rails.spice
.ic v(rail1)=1.576 v(rail2)=1.642 v(rail3)=1.708 v(rail4)=1.774 v(rail5)=1.800

vclk clksrc 0 pulse(0 {vlogic} 0.25u 2n 2n 498n 1u)
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 1u 0 1.005u {vlogic})
rrst rstsrc rst_n 1k
vtrim2 trim2src 0 {vdd}
rtrim2 trim2src trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdda vddl 0 vmid coil rail1 rail2 rail3 rail4 rail5 clk rst_n trim0 trim1 trim2 rectifier

.include include/thresholds.spice

.options bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-14

.control
save v(coil) v(rail1) v(rail2) v(rail3) v(rail4) v(rail5)
+ v(xdut.xstage.gp1) v(xdut.xstage.gp2) v(xdut.xstage.gp3) v(xdut.xstage.gp4) v(xdut.xstage.gp5)
+ v(xdut.xstage.gn1) v(xdut.xstage.gn2) v(xdut.xstage.gn3) v(xdut.xstage.gn4) v(xdut.xstage.gn5)
+ v(vtp1) v(vtp2) v(vtp3) v(vtp4) v(vtp5) v(vtn1) v(vtn2) v(vtn3) v(vtn4) v(vtn5)
+ v(xdut.watch1) v(xdut.watch2) v(xdut.watch3) v(xdut.watch4) v(xdut.watch5) v(xdut.charge)
tran 5n 120u 0 20n

* Largest voltage across a switch while it conducts, which peaks at turn-on
let worst = vector(5)
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let pdrive = v(vtp$rail) - v(xdut.xstage.gp$rail)
  let ndrive = v(xdut.xstage.gn$rail) - v(vtn$rail)
  let conducting = (pdrive gt 0) + (ndrive gt 0) gt 0
  let across = abs(v(coil) - v(rail$rail)) * conducting
  meas tran across_$rail max across from=1u to=120u
  let worst[$&index] = across_$rail
end
let antiphase_across_mv = 1000 * vecmax(worst)
echo "antiphase_across_mv = $&antiphase_across_mv"
.endc
.end
