* Bench coil

* 40 mV EMF, 58 uH with 2.28 ohm (Q = 20), tuned to 125 kHz across COIL and VMID. The EMF sets
* the unloaded swing, 20 times the EMF (0.8 V peak at 40 mV).
.param emf_peak = 40m
vemf emf vmid sin(0 {emf_peak} 125k)
rcoil emf coilr 2.28
lcoil coilr coil 58u
ctune coil vmid 27.95n

* Start the tank at its negative peak (-0.73 V at 40 mV) with no winding current. A 20.4 nC
* pulse in the first 12 ns charges the tuning capacitor, while the winding current moves by
* under 0.1 mA. Ideal switches did the same job but made trapezoidal steps ring.
ikick coil vmid pwl(0 0 1n {1.855 * emf_peak / 40m} 11n {1.855 * emf_peak / 40m} 12n 0)
