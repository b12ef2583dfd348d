* Bench coil

* 40 mV EMF, 58 uH with 2.28 ohm (Q = 20), tuned to 125 kHz across COIL and VMID
vemf emf vmid sin(0 40m 125k)
rcoil emf coilr 2.28
lcoil coilr coil 58u
ctune coil vmid 27.95n

* Start the tank at its negative peak (-0.73 V) with no winding current. A 20.4 nC pulse in the
* first 12 ns charges the tuning capacitor, while the winding current moves by under 0.1 mA.
* Ideal switches did the same job but made trapezoidal steps ring.
ikick coil vmid pwl(0 0 1n 1.855 11n 1.855 12n 0)
