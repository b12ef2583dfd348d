StrongARM offset, output sense and delay

.include "@HEADER@"
.include "@NETLIST@"

* Feed the comparator and the clock shifter from separate VDDA sources
vdut vdut 0 {vdd}
vclk vclk 0 {vdd}
vddl vddl 0 {vlogic}

* Clock at 1 MHz through the shifter, paused before each held edge
vclkin clksrc 0 pwl(@CLOCK@)
rclkin clksrc clkl 1k
xshift vclk vddl 0 clkl clka clkab level_up

* Load the clock with four more comparators (90 fF) and its wire (150 fF)
cclk clka 0 240f

* Drive INN from tap 3 through the string's resistance, with its MIM capacitor
vtap tapsrc 0 @TAP3@
rtap tapsrc inn 39k
xctap inn 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1

* Ramp the rail slowly through the tap, then hold it 20 mV and 10 mV to each side of the tap.
* The clock pauses while the rail settles on its 47 nF, so that each held edge decides a
* settled level.
vrail railsrc 0 pwl(@RAIL@)
rrail railsrc inp 10
crail inp 0 47n

xdut vdut vddl 0 clka inp inn low strongarm

* Load LOW with one logic input
clow low 0 5f

* Use gear integration, because the trapezoidal rule rings on the latch outputs
* at large steps and can fake a decision. Keep reltol at 1e-4, because at the default
* the decisions near the threshold moved the offset by up to 1 mV from one step to another.
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(clkl) v(low) v(inp) v(inn)
tran 20n @TEND@ 0 @MAX_STEP@
wrdata strongarm.txt v(clkl) v(low) v(inp) v(inn)
.endc
.end
