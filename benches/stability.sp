Reference loop gain

.include ../spice/reference.spice

* Bias the reference at trim code 4
vdda vdda 0 {vdd}
vmid vmid 0 1.5
xref vdda 0 vmid 0 0 vdda tap1 tap2 tap3 tap4 tap5 reference

* Break the loop at the follower gate, closed for DC by the inductor and driven for AC through the capacitor
lbreak xref.xbias.drive xref.xbias.loop 1g
cbreak xref.xbias.loop inject 1
vinject inject 0 dc 0 ac 1

.control
* Move the follower gate onto the break node in a copy of the netlist and load that copy.
* signoff runs this deck as run.sp beside cells.spice. The cell stays whole, so in the first
* circuit the break elements hang on the drive node alone.
* ngspice strips quotes from shell lines and splits echo words at commas, so the edits go through sed files.
echo /^XMFOL /I s/ drive / loop /I > cut.sed
shell cp cells.spice cells_open.spice
shell sed -i -f cut.sed cells_open.spice
echo s/^[.]include cells[.]spice$/.include cells_open.spice/ > top.sed
echo /^[.]control/q >> top.sed
echo p >> top.sed
shell cp run.sp open.sp
shell sed -i -n -f top.sed open.sp
source open.sp

* Check the operating point of the opened loop
save v(xref.xbias.drive) v(xref.xbias.loop) v(xref.xbias.vgs) v(xref.xbias.pgate) v(tap5)
op
print v(xref.xbias.vgs) v(xref.xbias.drive) v(xref.xbias.pgate) v(tap5)

* Measure the return ratio through the break
ac dec 20 1 1g
let loop_gain = -v(xref.xbias.drive)/v(xref.xbias.loop)
let magnitude = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
meas ac loop_gain_db find magnitude at=1
meas ac unity when magnitude=0 fall=1
meas ac phase_at_unity find phase when magnitude=0 fall=1
let unity_mhz = unity/1e6
let phase_margin_deg = 180 + phase_at_unity
print unity_mhz phase_margin_deg
.endc
