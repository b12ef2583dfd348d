v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL to VDDA level shifter} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {thick-oxide inverter on VDDL} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MI2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {wide pull-down, must win at VDDL 1.62 V against VDDA 3.6 V} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=ML1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDDA}
T {narrow long load, weak against the pull-downs} 1080 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=ML2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MK1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=b}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {weak keeper sets b low at power-up with VDDL absent, off whenever b is high} 1600 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=a}
T {pulls a up with a fast VDDA ramp} 1860 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=b}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=VSS}
T {holds b at VSS as VDDA rises} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=MO1P L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 250 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=a}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=VDDA}
T {buffers for five StrongARM clocks} 300 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=MO1N L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 190 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=a}
C {lab_pin.sym} 540 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=MO2P L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 250 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=b}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 800 220 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=MO2N L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 190 0 0 {name=l45 lab=OUTB}
C {lab_pin.sym} 1020 220 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1060 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l48 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -500 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -380 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -340 0 0 {name=p6 lab=OUTB}
