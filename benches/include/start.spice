* Start state of a whole-macro bench

* Write a deck of the reference alone under this run's own header
shell cp run.sp head.sp
shell sed -i /^[.]include.cells[.]spice/q head.sp
echo Reference alone > taps.sp
echo .include head.sp >> taps.sp
echo .include $ROOT/spice/reference.spice >> taps.sp
echo .include $ROOT/benches/include/taps.spice >> taps.sp
echo .end >> taps.sp

* Take this corner's taps from an operating point
source taps.sp
op
let start_volts = vector(5)
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let start_volts[index] = v(tap$rail) + start_offsets[index]
end

* Return to the bench, loaded just before the reference, and set its rails
setcirc 2
foreach rail 1 2 3 4 5
  let index = $rail - 1
  let volts = start_volts[index]
  alterparam rail_start$rail = $&volts
end
reset
