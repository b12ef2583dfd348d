Rail 5 switch turn-on under mismatch

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rails set 30 mV below this sample's taps by the start state, with an ammeter on rail 5
.include include/rails.spice
vamp5 pin5 rail5 0
.param rail_start1=1.5 rail_start2=1.5 rail_start3=1.5 rail_start4=1.5 rail_start5=1.5
.ic v(rail1)={rail_start1} v(rail2)={rail_start2} v(rail3)={rail_start3}
.ic v(rail4)={rail_start4} v(rail5)={rail_start5}

* Taps from the reference at trim code 4
xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Move watch from rail 4 to rail 5 at the latest load time before the first crossing, where
* the common mode is highest and the coil comparator's offset adds to the turn-on error
.param tl = 0.9u
.param te = 5n
vw4 w4src 0 pwl(0 {vlogic} {tl} {vlogic} {tl+te} 0)
vw5 w5src 0 pwl(0 0 {tl} 0 {tl+te} {vlogic})
rw4 w4src watch4 1k
rw5 w5src watch5 1k
vcharge chargesrc 0 pwl(0 0 {tl} 0 {tl+te} {vlogic})
rcharge chargesrc charge 1k
vrst rstsrc 0 pwl(0 0 0.5u 0 {0.5u+te} {vlogic})
rrst rstsrc rst_n 1k

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 pin5 tap1 tap2 tap3 tap4 tap5
+ 0 0 0 watch4 watch5 charge rst_n fire stop power_stage

* Switch thresholds with body effect
.include include/thresholds.spice

* Integration controls. Halving the step from 2 to 1 ns moved the error by 0.4 mV.
.param max_step = 2n
.csparam max_step = {max_step}
.options klu

.control
let start_offsets = -0.03 * unitvec(5)
.include include/start.spice

save v(coil) v(rail5) v(xstage.gn5) v(vtn5) i(vamp5)
tran 1n 3.6u 0 $&max_step

* COIL minus RAIL when the switch passes its threshold
let drive = v(xstage.gn5) - v(vtn5)
let on = -1
meas tran on when drive=0 rise=1 from=1.5u to=3.6u
if on < 0
  echo "benches/turnmatch.sp: the rail 5 switch never turned on, no error_mv"
  quit 1
end
let gap = v(coil) - v(rail5)
meas tran error find gap at=on
meas tran delivered integ i(vamp5) from=1.5u to=3.6u
let error_mv = 1000 * error
let visit_charge_nc = 1e9 * delivered
echo "error_mv = $&error_mv"
echo "visit_charge_nc = $&visit_charge_nc"
.endc
.end
