v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input followers} -100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1[3:0] L=12 W=1.5 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ACS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {shifts AC down 0.5 to 0.7 V, 4 x 1.5/12 for 0.7 mV sigma} -40 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 260 0 0 0 {name=M2[3:0] L=12 W=1.5 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=DCX}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=DCS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {matched to M1} 220 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M3 L=13.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ACS}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=BIAS}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {follower sink, 1.9 uA at tt} 480 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=M4 L=13.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=DCS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=BIAS}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {follower sink, 1.9 uA at tt} 740 70 0 0 0.15 0.15 {}
T {Self-biased amplifier} -100 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=BIAS}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=PS}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=VDDA}
T {PMOS tail, 11 uA at tt} -40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 320 0 0 {name=M6 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 1 {name=l21 lab=PS}
C {lab_pin.sym} 240 320 0 0 {name=l22 lab=ACS}
C {lab_pin.sym} 280 350 0 1 {name=l23 lab=BIAS}
C {lab_pin.sym} 280 320 0 1 {name=l24 lab=VDDA}
T {PMOS pair, 32 um2 for offset} 220 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 320 0 0 {name=M7 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 290 0 1 {name=l25 lab=PS}
C {lab_pin.sym} 500 320 0 0 {name=l26 lab=DCS}
C {lab_pin.sym} 540 350 0 1 {name=l27 lab=OUTA}
C {lab_pin.sym} 540 320 0 1 {name=l28 lab=VDDA}
T {PMOS pair} 480 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 780 320 0 0 {name=M8 L=6 W=6 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 290 0 1 {name=l29 lab=BIAS}
C {lab_pin.sym} 760 320 0 0 {name=l30 lab=ACS}
C {lab_pin.sym} 800 350 0 1 {name=l31 lab=NS}
C {lab_pin.sym} 800 320 0 1 {name=l32 lab=VSS}
T {native pair keeps NS under BIAS at 1.95 V} 740 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1040 320 0 0 {name=M9 L=6 W=6 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=OUTA}
C {lab_pin.sym} 1020 320 0 0 {name=l34 lab=DCS}
C {lab_pin.sym} 1060 350 0 1 {name=l35 lab=NS}
C {lab_pin.sym} 1060 320 0 1 {name=l36 lab=VSS}
T {native pair} 1000 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 320 0 0 {name=M10 L=4 W=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 290 0 1 {name=l37 lab=NS}
C {lab_pin.sym} 1280 320 0 0 {name=l38 lab=BIAS}
C {lab_pin.sym} 1320 350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 320 0 1 {name=l40 lab=VSS}
T {NMOS tail} 1260 390 0 0 0.15 0.15 {}
T {Second stage and output} -100 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=M11 L=3 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=REF}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=BIAS}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l44 lab=VSS}
T {reference, 2.7 uA at tt} -40 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 640 0 0 {name=M12 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 610 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 240 640 0 0 {name=l46 lab=REF}
C {lab_pin.sym} 280 670 0 1 {name=l47 lab=REF}
C {lab_pin.sym} 280 640 0 1 {name=l48 lab=VDDA}
T {reference mirror} 220 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 640 0 0 {name=M13 L=2 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 610 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 500 640 0 0 {name=l50 lab=REF}
C {lab_pin.sym} 540 670 0 1 {name=l51 lab=OUTB}
C {lab_pin.sym} 540 640 0 1 {name=l52 lab=VDDA}
T {load, twice M12} 480 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 640 0 0 {name=M14 L=3 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 610 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 760 640 0 0 {name=l54 lab=OUTA}
C {lab_pin.sym} 800 670 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 800 640 0 1 {name=l56 lab=VSS}
T {equal to M11, trips just above BIAS} 740 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 640 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 610 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1020 640 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1060 670 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 1060 640 0 1 {name=l60 lab=VDDA}
T {output inverter, 30 fF load} 1000 710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 640 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 610 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1280 640 0 0 {name=l62 lab=OUTB}
C {lab_pin.sym} 1320 670 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 640 0 1 {name=l64 lab=VSS}
T {output inverter} 1260 710 0 0 0.15 0.15 {}
T {Slope front end} -100 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l65 lab=AC}
C {lab_pin.sym} 0 990 0 0 {name=l66 lab=X}
T {C, 0.6 pF, sets tau with R1} -40 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 260 960 0 0 {name=M17 L=2 W=2 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 930 0 1 {name=l67 lab=P1}
C {lab_pin.sym} 240 960 0 0 {name=l68 lab=VB}
C {lab_pin.sym} 280 990 0 1 {name=l69 lab=X}
C {lab_pin.sym} 280 960 0 1 {name=l70 lab=VSS}
T {class AB input, weak inversion} 220 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 960 0 0 {name=M18 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 930 0 1 {name=l71 lab=X}
C {lab_pin.sym} 500 960 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 540 990 0 1 {name=l73 lab=N1}
C {lab_pin.sym} 540 960 0 1 {name=l74 lab=VDDA}
T {class AB input, weak inversion} 480 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 960 0 0 {name=M19 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 930 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 760 960 0 0 {name=l76 lab=BIAS}
C {lab_pin.sym} 800 990 0 1 {name=l77 lab=VB}
C {lab_pin.sym} 800 960 0 1 {name=l78 lab=VDDA}
T {bias, 0.3 uA at tt} 740 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1040 960 0 0 {name=M20 L=2 W=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 930 0 1 {name=l79 lab=VB}
C {lab_pin.sym} 1020 960 0 0 {name=l80 lab=VB}
C {lab_pin.sym} 1060 990 0 1 {name=l81 lab=W}
C {lab_pin.sym} 1060 960 0 1 {name=l82 lab=VSS}
T {twice M17, halves Iq} 1000 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 960 0 0 {name=M21 L=1 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 930 0 1 {name=l83 lab=W}
C {lab_pin.sym} 1280 960 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1320 990 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1320 960 0 1 {name=l86 lab=VDDA}
T {twice M18} 1260 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 960 0 0 {name=M22 L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 930 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1540 960 0 0 {name=l88 lab=P1}
C {lab_pin.sym} 1580 990 0 1 {name=l89 lab=P1}
C {lab_pin.sym} 1580 960 0 1 {name=l90 lab=VDDA}
T {mirror of Ia, 32 um2 for offset} 1520 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 960 0 0 {name=M23 L=12 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 930 0 1 {name=l91 lab=N1}
C {lab_pin.sym} 1800 960 0 0 {name=l92 lab=N1}
C {lab_pin.sym} 1840 990 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1840 960 0 1 {name=l94 lab=VSS}
T {mirror of Ib, 36 um2 for offset} 1780 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 960 0 0 {name=M24 L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 930 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 2060 960 0 0 {name=l96 lab=P1}
C {lab_pin.sym} 2100 990 0 1 {name=l97 lab=DCX}
C {lab_pin.sym} 2100 960 0 1 {name=l98 lab=VDDA}
T {feeds Ia into DCX} 2040 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 960 0 0 {name=M25 L=12 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 930 0 1 {name=l99 lab=DCX}
C {lab_pin.sym} 2320 960 0 0 {name=l100 lab=N1}
C {lab_pin.sym} 2360 990 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2360 960 0 1 {name=l102 lab=VSS}
T {pulls Ib from DCX} 2300 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 960 0 0 {name=R1 L=94 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 930 0 0 {name=l103 lab=DC}
C {lab_pin.sym} 2600 990 0 0 {name=l104 lab=DCX}
C {lab_pin.sym} 2580 960 0 0 {name=l105 lab=VSS}
T {R, 94 kOhm, tau = R C, centres the drawn cell} 2560 1030 0 0 0.15 0.15 {}
T {DC input current cancellation} -100 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1280 0 0 {name=M26 L=12 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 1 {name=l106 lab=Y}
C {lab_pin.sym} -20 1280 0 0 {name=l107 lab=N1}
C {lab_pin.sym} 20 1310 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l109 lab=VSS}
T {copy of Ib} -40 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1280 0 0 {name=M27 L=6 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1250 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 240 1280 0 0 {name=l111 lab=Y}
C {lab_pin.sym} 280 1310 0 1 {name=l112 lab=Y}
C {lab_pin.sym} 280 1280 0 1 {name=l113 lab=VDDA}
T {mirror} 220 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1280 0 0 {name=M28 L=6 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1250 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 500 1280 0 0 {name=l115 lab=Y}
C {lab_pin.sym} 540 1310 0 1 {name=l116 lab=DC}
C {lab_pin.sym} 540 1280 0 1 {name=l117 lab=VDDA}
T {feeds Ib into DC} 480 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1280 0 0 {name=M29 L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1250 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 760 1280 0 0 {name=l119 lab=P1}
C {lab_pin.sym} 800 1310 0 1 {name=l120 lab=Z}
C {lab_pin.sym} 800 1280 0 1 {name=l121 lab=VDDA}
T {copy of Ia} 740 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1280 0 0 {name=M30 L=6 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1250 0 1 {name=l122 lab=Z}
C {lab_pin.sym} 1020 1280 0 0 {name=l123 lab=Z}
C {lab_pin.sym} 1060 1310 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1060 1280 0 1 {name=l125 lab=VSS}
T {mirror} 1000 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1280 0 0 {name=M31 L=6 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1250 0 1 {name=l126 lab=DC}
C {lab_pin.sym} 1280 1280 0 0 {name=l127 lab=Z}
C {lab_pin.sym} 1320 1310 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1320 1280 0 1 {name=l129 lab=VSS}
T {pulls Ia from DC} 1260 1350 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=AC}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=DC}
C {opin.sym} -400 -40 0 0 {name=p5 lab=OUT}
