v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail switch} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=MN L=0.9 W=3150 nf=36 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=COIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=RAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {native NMOS, 36 fingers of 87.5 um, 2.4 Ohm at tt and 2.9 Ohm at slow with its straps} 40 -60 0 0 0.15 0.15 {}
T {No PMOS half: its well on VDDA would drain the rails while VDDA is low.} 40 -90 0 0 0.15 0.15 {}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=COIL}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=RAIL}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=GN}
