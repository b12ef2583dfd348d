v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-to-one analog mux} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=MN1 L=0.9 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IN1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {native, on across 1.5 to 2.0 V} 40 -60 0 0 0.15 0.15 {}
T {No PMOS half: its well on VDDA would load the inputs while VDDA is low.} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 0 0 0 {name=MN2 L=0.9 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=IN2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=SEL2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 800 0 0 0 {name=MN3 L=0.9 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=IN3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=SEL3}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 0 0 0 {name=MN4 L=0.9 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=IN4}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=SEL4}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 0 0 0 {name=MN5 L=0.9 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=IN5}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=SEL5}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=SEL1}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=SEL2}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=SEL3}
C {ipin.sym} -300 0 0 0 {name=p6 lab=SEL4}
C {ipin.sym} -300 40 0 0 {name=p7 lab=SEL5}
C {ipin.sym} -300 280 0 0 {name=p13 lab=IN1}
C {ipin.sym} -300 320 0 0 {name=p14 lab=IN2}
C {ipin.sym} -300 360 0 0 {name=p15 lab=IN3}
C {ipin.sym} -300 400 0 0 {name=p16 lab=IN4}
C {ipin.sym} -300 440 0 0 {name=p17 lab=IN5}
C {opin.sym} -300 480 0 0 {name=p18 lab=OUT}
