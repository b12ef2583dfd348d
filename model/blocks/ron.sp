Rail switch on-resistance against rail voltage

.include "@HEADER@"
.include "@NETLIST@"

* Gate at VDDA, body at VSS, drain 10 mV above the rail
vgate gn 0 {vdd}
vrail rail 0 1.5
vdrop coil rail 10m
xswitch 0 coil rail gn rail_switch

.control
set wr_singlescale
set wr_vecnames
dc vrail @RON_FROM@ @RON_TO@ @RON_STEP@
wrdata ron.txt i(vdrop)
.endc
.end
