v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail switch} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=MN L=0.9 W=2600 nf=260 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=COIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {native NMOS carries every rail, 2.0 to 2.4 Ohm at tt} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP L=0.5 W=800 nf=80 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=COIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=RAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
T {adds about 10 % on the upper rails when slow} 440 -60 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=COIL}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=RAIL}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=GN}
C {ipin.sym} -300 0 0 0 {name=p6 lab=GP}
