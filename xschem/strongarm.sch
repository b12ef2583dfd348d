v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT L=2 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {weak tail, slow integration for gain over the latch offset} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {input pair, 16 um2 each for 3 mV sigma} 300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=M3 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=op}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=on}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {latch, divided by the integration gain} 820 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M4 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=on}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=op}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M5 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=op}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=on}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=on}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=op}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CN1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=CLKA}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=INP}
T {neutralises the input kickback at the decision} 1860 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CN2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=CLKA}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=INN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=M7 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 250 0 0 {name=l33 lab=op}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=CLKA}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=VDDA}
T {precharge} 300 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=on}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=CLKA}
C {lab_pin.sym} 540 190 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 540 220 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 250 0 0 {name=l41 lab=dp}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=CLKA}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 800 220 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 250 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 1020 220 0 0 {name=l46 lab=CLKA}
C {lab_pin.sym} 1060 190 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 1060 220 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 220 0 0 {name=MB1P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 250 0 0 {name=l49 lab=opb}
C {lab_pin.sym} 1280 220 0 0 {name=l50 lab=op}
C {lab_pin.sym} 1320 190 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 1320 220 0 0 {name=l52 lab=VDDA}
T {buffers keep the output loads equal whatever the latch holds} 1340 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 220 0 0 {name=MB1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 190 0 0 {name=l53 lab=opb}
C {lab_pin.sym} 1540 220 0 0 {name=l54 lab=op}
C {lab_pin.sym} 1580 250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 220 0 0 {name=MB2P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 250 0 0 {name=l57 lab=onb}
C {lab_pin.sym} 1800 220 0 0 {name=l58 lab=on}
C {lab_pin.sym} 1840 190 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 1840 220 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MB2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=onb}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=on}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 440 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 470 0 0 {name=l65 lab=ms_1}
C {lab_pin.sym} 240 440 0 0 {name=l66 lab=onb}
C {lab_pin.sym} 280 410 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 280 440 0 0 {name=l68 lab=VDDA}
T {set-reset latch holds LOW between clocks} 300 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 470 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 500 440 0 0 {name=l70 lab=q}
C {lab_pin.sym} 540 410 0 0 {name=l71 lab=ms_1}
C {lab_pin.sym} 540 440 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 440 0 0 {name=MSN1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 410 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 760 440 0 0 {name=l74 lab=onb}
C {lab_pin.sym} 800 470 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 440 0 0 {name=MSN2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 410 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 1020 440 0 0 {name=l78 lab=q}
C {lab_pin.sym} 1060 470 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1060 440 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 440 0 0 {name=MRP1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 470 0 0 {name=l81 lab=mr_1}
C {lab_pin.sym} 1280 440 0 0 {name=l82 lab=opb}
C {lab_pin.sym} 1320 410 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1320 440 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 440 0 0 {name=MRP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 470 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1540 440 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1580 410 0 0 {name=l87 lab=mr_1}
C {lab_pin.sym} 1580 440 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 440 0 0 {name=MRN1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 410 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1800 440 0 0 {name=l90 lab=opb}
C {lab_pin.sym} 1840 470 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1840 440 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MRN2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=q}
C {lab_pin.sym} -20 660 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 20 690 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 660 0 0 {name=MD1P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 690 0 0 {name=l97 lab=lowb}
C {lab_pin.sym} 240 660 0 0 {name=l98 lab=q}
C {lab_pin.sym} 280 630 0 0 {name=l99 lab=VDDL}
C {lab_pin.sym} 280 660 0 0 {name=l100 lab=VDDL}
T {level-down to VDDL} 300 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MD1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 630 0 0 {name=l101 lab=lowb}
C {lab_pin.sym} 500 660 0 0 {name=l102 lab=q}
C {lab_pin.sym} 540 690 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 660 0 0 {name=MD2P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 690 0 0 {name=l105 lab=LOW}
C {lab_pin.sym} 760 660 0 0 {name=l106 lab=lowb}
C {lab_pin.sym} 800 630 0 0 {name=l107 lab=VDDL}
C {lab_pin.sym} 800 660 0 0 {name=l108 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 660 0 0 {name=MD2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 630 0 0 {name=l109 lab=LOW}
C {lab_pin.sym} 1020 660 0 0 {name=l110 lab=lowb}
C {lab_pin.sym} 1060 690 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l112 lab=VSS}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=CLKA}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p7 lab=LOW}
