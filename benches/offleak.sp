Off rail switch leakage against the coil swing

* Supplies, driver in reset
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
rwatch watch 0 1k
rcharge charge 0 1k
rrst rst_n 0 1k
rfire fire 0 1k
rstop stop 0 1k

* Coil driven as a stiff sinusoid about the mid rail, the unloaded tank with no switch closed
.param swing = 0.8
vmid vmid 0 1.5
vcoil coil vmid sin(0 {swing} 125k)

* Rails 1 and 5 held at their taps through sensing sources
vrail1 rail1 0 1.566
vrail5 rail5 0 1.830

* Drivers holding each gate at VSS
xdrv1 vdda vddl 0 watch charge rst_n fire stop gn1 sel1 switch_driver
xdrv5 vdda vddl 0 watch charge rst_n fire stop gn5 sel5 switch_driver
xsw1 0 coil rail1 gn1 rail_switch
xsw5 0 coil rail5 gn5 rail_switch
csel1 sel1 0 40f
csel5 sel5 0 40f

* Integration controls
.param max_step = 10n
.csparam max_step = {max_step}
.options klu

.control
save i(vrail1) i(vrail5) v(coil)

* Step the swing and take each rail's mean leakage over the second coil period. A rail loses
* charge where the current leaves its sensing source's positive end into the switch.
let swings = vector(25)
let index = 0
while index < 25
  let swings[index] = 0.8 + 0.05 * index
  let index = index + 1
end
let leaks = vector(25)
let index = 0
while index < 25
  let amplitude = swings[index]
  alterparam swing = $&amplitude
  reset
  tran 1n 16u 0 $&max_step
  let lost1 = 0
  let lost5 = 0
  meas tran lost1 avg i(vrail1) from=8u to=16u
  meas tran lost5 avg i(vrail5) from=8u to=16u
  let worst = -lost1
  if -lost5 > worst
    let worst = -lost5
  end
  let leaks[index] = worst
  let shown = worst * 1e9
  echo "swing $&amplitude V  leak $&shown nA"
  let index = index + 1
end

* Largest swing below 1 % of the 20 uA sink, interpolated on the logarithm of the leakage
let limit = 200n
if leaks[0] >= limit
  echo "benches/offleak.sp: the leakage passes 200 nA at the nominal swing, no max_swing_v"
  quit 1
end
let max_swing_v = -1
let index = 1
while index < 25
  if max_swing_v < 0
    if leaks[index] >= limit
      let below = leaks[index - 1]
      let above = leaks[index]
      let share = (ln(limit) - ln(abs(below) + 1e-15)) / (ln(above) - ln(abs(below) + 1e-15))
      let max_swing_v = swings[index - 1] + share * (swings[index] - swings[index - 1])
    end
  end
  let index = index + 1
end
if max_swing_v < 0
  echo "benches/offleak.sp: the leakage stays under 200 nA up to 2 V, no max_swing_v"
  quit 1
end

* Leakage at the nominal swing and at the rated 1.3 V
let leak_nominal_na = leaks[0] * 1e9
let leak_rated_na = leaks[10] * 1e9
echo "max_swing_v = $&max_swing_v"
echo "leak_nominal_na = $&leak_nominal_na"
echo "leak_rated_na = $&leak_rated_na"
.endc
.end
