Reference taps at every trim code

.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/reference.spice"

* Ramp VDDA with a real edge
vdda vdda 0 pwl(0 0 10u {vdd})
vmid vmid 0 1.5

* One reference for each trim code, TRIM0 first
xref0 vdda 0 vmid 0 0 0 tap1_c0 tap2_c0 tap3_c0 tap4_c0 tap5_c0 reference
xref1 vdda 0 vmid vdda 0 0 tap1_c1 tap2_c1 tap3_c1 tap4_c1 tap5_c1 reference
xref2 vdda 0 vmid 0 vdda 0 tap1_c2 tap2_c2 tap3_c2 tap4_c2 tap5_c2 reference
xref3 vdda 0 vmid vdda vdda 0 tap1_c3 tap2_c3 tap3_c3 tap4_c3 tap5_c3 reference
xref4 vdda 0 vmid 0 0 vdda tap1_c4 tap2_c4 tap3_c4 tap4_c4 tap5_c4 reference
xref5 vdda 0 vmid vdda 0 vdda tap1_c5 tap2_c5 tap3_c5 tap4_c5 tap5_c5 reference
xref6 vdda 0 vmid 0 vdda vdda tap1_c6 tap2_c6 tap3_c6 tap4_c6 tap5_c6 reference
xref7 vdda 0 vmid vdda vdda vdda tap1_c7 tap2_c7 tap3_c7 tap4_c7 tap5_c7 reference

.control
save v(vmid) v(tap1_c0) v(tap2_c0) v(tap3_c0) v(tap4_c0) v(tap5_c0)
+ v(tap1_c1) v(tap2_c1) v(tap3_c1) v(tap4_c1) v(tap5_c1)
+ v(tap1_c2) v(tap2_c2) v(tap3_c2) v(tap4_c2) v(tap5_c2)
+ v(tap1_c3) v(tap2_c3) v(tap3_c3) v(tap4_c3) v(tap5_c3)
+ v(tap1_c4) v(tap2_c4) v(tap3_c4) v(tap4_c4) v(tap5_c4)
+ v(tap1_c5) v(tap2_c5) v(tap3_c5) v(tap4_c5) v(tap5_c5)
+ v(tap1_c6) v(tap2_c6) v(tap3_c6) v(tap4_c6) v(tap5_c6)
+ v(tap1_c7) v(tap2_c7) v(tap3_c7) v(tap4_c7) v(tap5_c7)
tran 50n 60u 0 @MAX_STEP@

* Read every tap twice, 10 us apart, to show that it has settled
meas tran vmid find v(vmid) at=55u
foreach code 0 1 2 3 4 5 6 7
  foreach rail 1 2 3 4 5
    meas tran tap{$rail}_c{$code}_early find v(tap{$rail}_c{$code}) at=45u
    meas tran tap{$rail}_c{$code} find v(tap{$rail}_c{$code}) at=55u
  end
end
.endc
.end
