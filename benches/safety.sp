Rail switch safety on reset and on a lost or low VDDL

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* Supplies and mid rail. VDDL falls from vlogic to vlow over tdrop, starting at tcut.
.param tcut = 1 tdrop = 100n vlow = {vlogic}
vdda vdda 0 {vdd}
vddl vddl 0 pwl(0 {vlogic} {tcut} {vlogic} {tcut+tdrop} {vlow})
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rail 5 well below its tap, so that its switch conducts for most of the crossing
.include include/rails.spice
.ic v(rail1)=1.536 v(rail2)=1.602 v(rail3)=1.668 v(rail4)=1.734 v(rail5)=1.700

xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Logic outputs follow VDDL, with rail 5 watched and charge set. RST_N is released at 0.5 us and
* asserted again at treset.
.param te = 5n treset = 1
rw5 vddl watch5 1k
rcharge vddl charge 1k
vrstlevel rstlevel 0 pwl(0 0 0.5u 0 {0.5u+te} 1 {treset} 1 {treset+te} 0)
brst rstsrc 0 v=v(vddl)*v(rstlevel)
rrst rstsrc rst_n 1k

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 rail5 tap1 tap2 tap3 tap4 tap5
+ 0 0 0 0 watch5 charge rst_n fire stop power_stage

* Switch thresholds with body effect
.include include/thresholds.spice

* Integration controls
.param max_step = 5n
.csparam max_step = {max_step}
.options klu

.control
save v(rst_n) v(vddl) v(xstage.gn5) v(vtn5)

* Find where the rail 5 switch passes its threshold
tran 1n 3u 0 $&max_step
let drive = v(xstage.gn5) - v(vtn5)
meas tran closed when drive=0 rise=1 from=1u to=3u
let assert_at = closed + 50n
set assert_at = $&assert_at

* Assert reset 50 ns later
alterparam treset = $assert_at
reset
tran 1n 4u 0 $&max_step
let drive = v(xstage.gn5) - v(vtn5)
let half = v(vddl)[0] / 2
meas tran asserted when v(rst_n)=$&half fall=1 from=1u
meas tran opened when drive=0 fall=1 from=$&asserted
let reset_open_ns = 1e9 * (opened - asserted)
echo "reset_open_ns = $&reset_open_ns"

* Remove VDDL 50 ns after the switch closes, then watch two more crossings
alterparam treset = 1
alterparam tcut = $assert_at
alterparam vlow = 0
reset
tran 1n 21u 0 $&max_step
let drive = v(xstage.gn5) - v(vtn5)
meas tran lost_closed when drive=0 rise=1 from=1u to=3u
meas tran lost_opened when drive=0 fall=1 from=$&lost_closed
let vddl_loss_open_ns = 1e9 * (lost_opened - $assert_at)
echo "vddl_loss_open_ns = $&vddl_loss_open_ns"
let vddl_loss_closures = 0
foreach cycle 1 2
  let begin = lost_closed + $cycle * 8u - 1.5u
  let finish = begin + 4u
  meas tran lost_drive_$cycle max drive from=$&begin to=$&finish
  let vddl_loss_closures = vddl_loss_closures + (lost_drive_$cycle gt 0)
end
echo "vddl_loss_closures = $&vddl_loss_closures"

* Close once, drop VDDL to 1.0 V over 5 to 6 us, assert RST_N at 7 us, and watch two more
* crossings
alterparam tcut = 5u
alterparam tdrop = 1u
alterparam vlow = 1.0
alterparam treset = 7u
reset
tran 1n 21u 0 $&max_step
let drive = v(xstage.gn5) - v(vtn5)
meas tran low_closed when drive=0 rise=1 from=1u to=3u
let reset_low_closures = 0
foreach cycle 1 2
  let begin = low_closed + $cycle * 8u - 1.5u
  let finish = begin + 4u
  meas tran low_drive_$cycle max drive from=$&begin to=$&finish
  let reset_low_closures = reset_low_closures + (low_drive_$cycle gt 0)
end
echo "reset_low_closures = $&reset_low_closures"
.endc
.end
