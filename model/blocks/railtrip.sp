Rail comparator trip against its tap at two slopes

.include "@HEADER@"
.include "@NETLIST@"

.param slope=0.2 below=60m above=60m settle=3u
.param tend={settle + (below+above)/slope*1u + 200n}
.param level1=@TAP1@ level2=@TAP2@ level3=@TAP3@ level4=@TAP4@ level5=@TAP5@
.param max_step=@MAX_STEP@
.csparam tend={tend}
.csparam max_step={max_step}

* Ramp the supply first
vdda vdda 0 pwl(0 0 100n {vdd})
vmid vmid 0 1.5

* Each rail charging through its switch, from below its tap to 60 mV above it
vrail1 rail1 0 pwl(0 0 200n 0 400n {level1-below} {settle} {level1-below}
+ {settle+(below+above)/slope*1u} {level1+above})
vrail2 rail2 0 pwl(0 0 200n 0 400n {level2-below} {settle} {level2-below}
+ {settle+(below+above)/slope*1u} {level2+above})
vrail3 rail3 0 pwl(0 0 200n 0 400n {level3-below} {settle} {level3-below}
+ {settle+(below+above)/slope*1u} {level3+above})
vrail4 rail4 0 pwl(0 0 200n 0 400n {level4-below} {settle} {level4-below}
+ {settle+(below+above)/slope*1u} {level4+above})
vrail5 rail5 0 pwl(0 0 200n 0 400n {level5-below} {settle} {level5-below}
+ {settle+(below+above)/slope*1u} {level5+above})

* Taps through the string's resistance and their capacitor
vtap1 tapsrc1 0 pwl(0 0 200n 0 400n {level1})
vtap2 tapsrc2 0 pwl(0 0 200n 0 400n {level2})
vtap3 tapsrc3 0 pwl(0 0 200n 0 400n {level3})
vtap4 tapsrc4 0 pwl(0 0 200n 0 400n {level4})
vtap5 tapsrc5 0 pwl(0 0 200n 0 400n {level5})
rstring1 tapsrc1 tap1 26k
rstring2 tapsrc2 tap2 26k
rstring3 tapsrc3 tap3 26k
rstring4 tapsrc4 tap4 26k
rstring5 tapsrc5 tap5 26k
ctap1 tap1 0 2p
ctap2 tap2 0 2p
ctap3 tap3 0 2p
ctap4 tap4 0 2p
ctap5 tap5 0 2p

* Rail and tap muxes with the watched rail selected, one comparator for each rail
xrailmux1 0 vdda 0 0 0 0 rail1 vmid vmid vmid vmid ac1 analog_mux
xtapmux1 0 vdda 0 0 0 0 tap1 vmid vmid vmid vmid dc1 analog_mux
cw_ac1 ac1 0 60f
cw_dc1 dc1 0 60f
xcmp1 vdda 0 ac1 dc1 stop1 slope_comparator
xrailmux2 0 0 vdda 0 0 0 vmid rail2 vmid vmid vmid ac2 analog_mux
xtapmux2 0 0 vdda 0 0 0 vmid tap2 vmid vmid vmid dc2 analog_mux
cw_ac2 ac2 0 60f
cw_dc2 dc2 0 60f
xcmp2 vdda 0 ac2 dc2 stop2 slope_comparator
xrailmux3 0 0 0 vdda 0 0 vmid vmid rail3 vmid vmid ac3 analog_mux
xtapmux3 0 0 0 vdda 0 0 vmid vmid tap3 vmid vmid dc3 analog_mux
cw_ac3 ac3 0 60f
cw_dc3 dc3 0 60f
xcmp3 vdda 0 ac3 dc3 stop3 slope_comparator
xrailmux4 0 0 0 0 vdda 0 vmid vmid vmid rail4 vmid ac4 analog_mux
xtapmux4 0 0 0 0 vdda 0 vmid vmid vmid tap4 vmid dc4 analog_mux
cw_ac4 ac4 0 60f
cw_dc4 dc4 0 60f
xcmp4 vdda 0 ac4 dc4 stop4 slope_comparator
xrailmux5 0 0 0 0 0 vdda vmid vmid vmid vmid rail5 ac5 analog_mux
xtapmux5 0 0 0 0 0 vdda vmid vmid vmid vmid tap5 dc5 analog_mux
cw_ac5 ac5 0 60f
cw_dc5 dc5 0 60f
xcmp5 vdda 0 ac5 dc5 stop5 slope_comparator

* Load STOP with five driver inputs (26 fF each) and its wire
cstop1 stop1 0 210f
cstop2 stop2 0 210f
cstop3 stop3 0 210f
cstop4 stop4 0 210f
cstop5 stop5 0 210f

.control
set wr_singlescale
set wr_vecnames
save v(rail1) v(tap1) v(stop1) v(rail2) v(tap2) v(stop2) v(rail3) v(tap3) v(stop3)
+ v(rail4) v(tap4) v(stop4) v(rail5) v(tap5) v(stop5)
@RUNS@
.endc
.end
