Rail switch on-resistance at the top rail

* Gate at VDDA, RAIL held at the rail 5 level
vdda vdda 0 {vdd}
vrail rail 0 1.830

* Drive 10 mA from COIL into RAIL
icoil 0 coil 10m

x1 0 coil rail vdda rail_switch

.control
op
let drop = v(coil) - v(rail)
let ron_ohm = drop / 10m
echo "coil_v = $&v(coil)"
echo "ron_ohm = $&ron_ohm"
.endc
.end
