Reset asserted while a rail switch conducts

.include ../spice/reference.spice
.include ../spice/power_stage.spice

* Supplies and mid rail
vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vmidsrc vmidsrc 0 1.5
rmid vmidsrc vmid 0.5

.include include/coil.spice

* Rail 5 well below its tap, so that its switch conducts for most of the crossing
.include include/rails.spice
.ic v(rail1)=1.536 v(rail2)=1.602 v(rail3)=1.668 v(rail4)=1.734 v(rail5)=1.700

xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Rail 5 watched with charge set; reset is released at 0.5 us and asserted again at treset
.param te = 5n
.param treset = 2.85u
vw5 w5src 0 {vlogic}
rw5 w5src watch5 1k
vcharge chargesrc 0 {vlogic}
rcharge chargesrc charge 1k
vrst rstsrc 0 pwl(0 0 0.5u 0 {0.5u+te} {vlogic} {treset} {vlogic} {treset+te} 0)
rrst rstsrc rst_n 1k

xstage vdda vddl 0 coil rail1 rail2 rail3 rail4 rail5 tap1 tap2 tap3 tap4 tap5
+ 0 0 0 0 watch5 charge rst_n fire stop power_stage

* Switch thresholds with body effect
.include include/thresholds.spice

.control
save v(rst_n) v(vdda) v(xstage.gp5) v(xstage.gn5) v(vtp5) v(vtn5)

tran 2n 4u 0 10n
let pdrive = v(vtp5) - v(xstage.gp5)
let ndrive = v(xstage.gn5) - v(vtn5)
let drive = (pdrive + ndrive + abs(pdrive - ndrive)) / 2
let half = v(vdda)[0] / 2
meas tran closed when drive=0 rise=1 from=1u to=2.85u
meas tran asserted when v(rst_n)=$&half fall=1 from=2.8u
meas tran opened when drive=0 fall=1 from=$&asserted
let reset_open_ns = 1e9 * (opened - asserted) + 0 * closed
echo "reset_open_ns = $&reset_open_ns"

.endc
.end
