* Bench coil

* 40 mV EMF, 58 uH with 2.28 ohm (Q = 20), tuned to 125 kHz across COIL and VMID. The tank
* starts at its negative peak with no winding current: the series switch keeps the winding
* out of the operating point and the precharge switch opens as it closes.
vemf emf vmid sin(0 40m 125k)
rcoil emf coilr 2.28
lcoil coilr coils 58u
ctune coil vmid 27.95n
vstart start 0 pwl(0 0 1n 1)
scoil coils coil start 0 closing
vpre pre vmid -0.73
spre pre coil start 0 opening
.model closing sw vt=0.5 vh=0.1 ron=1m roff=1e12
.model opening sw vt=0.5 vh=0.1 ron=1e12 roff=10
