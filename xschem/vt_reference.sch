v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold-referenced current reference} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MDIODE[7:0] L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {8 units of 0.31 uA, the unit of every leg} 40 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MLOAD[7:0] L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=drive}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDDA}
T {feeds MVT a copy of Iref} 340 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MFOL L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=drive}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vgs}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
T {follower, drives V_GS of MVT across Rref} 40 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=MVT L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=drive}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=vgs}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
T {W/L = 0.5 sets V_GS near 1.1 V at 2.5 uA} 340 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CCOMP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 600 -70 0 0 {name=l18 lab=VSS}
T {0.8 pF, dominant pole, 85 deg margin} 630 -160 0 0 0.15 0.15 {}
T {Rref, 34 units of the string segment, so the step is 2 V_GS / 34} 0 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 160 0 0 {name=RREF1 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 40 130 0 0 {name=l19 lab=vgs}
C {lab_pin.sym} 40 190 0 0 {name=l20 lab=r1}
C {lab_pin.sym} 20 160 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 160 0 0 {name=RREF2 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 140 130 0 0 {name=l22 lab=r1}
C {lab_pin.sym} 140 190 0 0 {name=l23 lab=r2}
C {lab_pin.sym} 120 160 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 160 0 0 {name=RREF3 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 130 0 0 {name=l25 lab=r2}
C {lab_pin.sym} 240 190 0 0 {name=l26 lab=r3}
C {lab_pin.sym} 220 160 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 160 0 0 {name=RREF4 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 130 0 0 {name=l28 lab=r3}
C {lab_pin.sym} 340 190 0 0 {name=l29 lab=r4}
C {lab_pin.sym} 320 160 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 160 0 0 {name=RREF5 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 130 0 0 {name=l31 lab=r4}
C {lab_pin.sym} 440 190 0 0 {name=l32 lab=r5}
C {lab_pin.sym} 420 160 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 160 0 0 {name=RREF6 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 130 0 0 {name=l34 lab=r5}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=r6}
C {lab_pin.sym} 520 160 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 160 0 0 {name=RREF7 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 130 0 0 {name=l37 lab=r6}
C {lab_pin.sym} 640 190 0 0 {name=l38 lab=r7}
C {lab_pin.sym} 620 160 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 160 0 0 {name=RREF8 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 740 130 0 0 {name=l40 lab=r7}
C {lab_pin.sym} 740 190 0 0 {name=l41 lab=r8}
C {lab_pin.sym} 720 160 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 160 0 0 {name=RREF9 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 130 0 0 {name=l43 lab=r8}
C {lab_pin.sym} 840 190 0 0 {name=l44 lab=r9}
C {lab_pin.sym} 820 160 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 160 0 0 {name=RREF10 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 940 130 0 0 {name=l46 lab=r9}
C {lab_pin.sym} 940 190 0 0 {name=l47 lab=r10}
C {lab_pin.sym} 920 160 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 160 0 0 {name=RREF11 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 130 0 0 {name=l49 lab=r10}
C {lab_pin.sym} 1040 190 0 0 {name=l50 lab=r11}
C {lab_pin.sym} 1020 160 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 160 0 0 {name=RREF12 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 130 0 0 {name=l52 lab=r11}
C {lab_pin.sym} 1140 190 0 0 {name=l53 lab=r12}
C {lab_pin.sym} 1120 160 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 160 0 0 {name=RREF13 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 130 0 0 {name=l55 lab=r12}
C {lab_pin.sym} 1240 190 0 0 {name=l56 lab=r13}
C {lab_pin.sym} 1220 160 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 160 0 0 {name=RREF14 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 130 0 0 {name=l58 lab=r13}
C {lab_pin.sym} 1340 190 0 0 {name=l59 lab=r14}
C {lab_pin.sym} 1320 160 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 160 0 0 {name=RREF15 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 130 0 0 {name=l61 lab=r14}
C {lab_pin.sym} 1440 190 0 0 {name=l62 lab=r15}
C {lab_pin.sym} 1420 160 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1540 160 0 0 {name=RREF16 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 130 0 0 {name=l64 lab=r15}
C {lab_pin.sym} 1540 190 0 0 {name=l65 lab=r16}
C {lab_pin.sym} 1520 160 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1640 160 0 0 {name=RREF17 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 130 0 0 {name=l67 lab=r16}
C {lab_pin.sym} 1640 190 0 0 {name=l68 lab=r17}
C {lab_pin.sym} 1620 160 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 40 300 0 0 {name=RREF18 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 40 270 0 0 {name=l70 lab=r17}
C {lab_pin.sym} 40 330 0 0 {name=l71 lab=r18}
C {lab_pin.sym} 20 300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 300 0 0 {name=RREF19 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 140 270 0 0 {name=l73 lab=r18}
C {lab_pin.sym} 140 330 0 0 {name=l74 lab=r19}
C {lab_pin.sym} 120 300 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 300 0 0 {name=RREF20 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 270 0 0 {name=l76 lab=r19}
C {lab_pin.sym} 240 330 0 0 {name=l77 lab=r20}
C {lab_pin.sym} 220 300 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 300 0 0 {name=RREF21 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 270 0 0 {name=l79 lab=r20}
C {lab_pin.sym} 340 330 0 0 {name=l80 lab=r21}
C {lab_pin.sym} 320 300 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 300 0 0 {name=RREF22 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 440 270 0 0 {name=l82 lab=r21}
C {lab_pin.sym} 440 330 0 0 {name=l83 lab=r22}
C {lab_pin.sym} 420 300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 300 0 0 {name=RREF23 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 270 0 0 {name=l85 lab=r22}
C {lab_pin.sym} 540 330 0 0 {name=l86 lab=r23}
C {lab_pin.sym} 520 300 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 300 0 0 {name=RREF24 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 270 0 0 {name=l88 lab=r23}
C {lab_pin.sym} 640 330 0 0 {name=l89 lab=r24}
C {lab_pin.sym} 620 300 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 300 0 0 {name=RREF25 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 740 270 0 0 {name=l91 lab=r24}
C {lab_pin.sym} 740 330 0 0 {name=l92 lab=r25}
C {lab_pin.sym} 720 300 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 300 0 0 {name=RREF26 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 270 0 0 {name=l94 lab=r25}
C {lab_pin.sym} 840 330 0 0 {name=l95 lab=r26}
C {lab_pin.sym} 820 300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 940 300 0 0 {name=RREF27 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 940 270 0 0 {name=l97 lab=r26}
C {lab_pin.sym} 940 330 0 0 {name=l98 lab=r27}
C {lab_pin.sym} 920 300 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 300 0 0 {name=RREF28 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 270 0 0 {name=l100 lab=r27}
C {lab_pin.sym} 1040 330 0 0 {name=l101 lab=r28}
C {lab_pin.sym} 1020 300 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1140 300 0 0 {name=RREF29 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 270 0 0 {name=l103 lab=r28}
C {lab_pin.sym} 1140 330 0 0 {name=l104 lab=r29}
C {lab_pin.sym} 1120 300 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 300 0 0 {name=RREF30 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 270 0 0 {name=l106 lab=r29}
C {lab_pin.sym} 1240 330 0 0 {name=l107 lab=r30}
C {lab_pin.sym} 1220 300 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1340 300 0 0 {name=RREF31 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 270 0 0 {name=l109 lab=r30}
C {lab_pin.sym} 1340 330 0 0 {name=l110 lab=r31}
C {lab_pin.sym} 1320 300 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 300 0 0 {name=RREF32 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 270 0 0 {name=l112 lab=r31}
C {lab_pin.sym} 1440 330 0 0 {name=l113 lab=r32}
C {lab_pin.sym} 1420 300 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1540 300 0 0 {name=RREF33 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 270 0 0 {name=l115 lab=r32}
C {lab_pin.sym} 1540 330 0 0 {name=l116 lab=r33}
C {lab_pin.sym} 1520 300 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1640 300 0 0 {name=RREF34 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 270 0 0 {name=l118 lab=r33}
C {lab_pin.sym} 1640 330 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MKICK L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -330 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 880 -300 0 0 {name=l122 lab=kick}
C {lab_pin.sym} 920 -270 0 0 {name=l123 lab=drive}
C {lab_pin.sym} 920 -300 0 0 {name=l124 lab=VDDA}
T {start-up, pulls drive up while the mirror is off} 940 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MSENSEP L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 0 {name=l125 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l126 lab=pgate}
C {lab_pin.sym} 1220 -270 0 0 {name=l127 lab=kick}
C {lab_pin.sym} 1220 -300 0 0 {name=l128 lab=VDDA}
T {one mirror unit, holds kick at VDDA once running} 1240 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MSENSEN L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -130 0 0 {name=l129 lab=kick}
C {lab_pin.sym} 1180 -100 0 0 {name=l130 lab=pgate}
C {lab_pin.sym} 1220 -70 0 0 {name=l131 lab=drive}
C {lab_pin.sym} 1220 -100 0 0 {name=l132 lab=VSS}
T {conducts only while the loop is off} 1240 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -300 0 0 {name=MOUT[11:0] L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -330 0 0 {name=l133 lab=VDDA}
C {lab_pin.sym} 1480 -300 0 0 {name=l134 lab=pgate}
C {lab_pin.sym} 1520 -270 0 0 {name=l135 lab=IOUT}
C {lab_pin.sym} 1520 -300 0 0 {name=l136 lab=VDDA}
T {12 units, IOUT 0.75 of nominal with every trim bit low} 1540 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MTRIM0 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 1780 -300 0 0 {name=l138 lab=pgate}
C {lab_pin.sym} 1820 -270 0 0 {name=l139 lab=leg0}
C {lab_pin.sym} 1820 -300 0 0 {name=l140 lab=VDDA}
T {1 unit, 1/16 of nominal} 1840 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -130 0 0 {name=l141 lab=leg0}
C {lab_pin.sym} 1780 -100 0 0 {name=l142 lab=trimb0}
C {lab_pin.sym} 1820 -70 0 0 {name=l143 lab=IOUT}
C {lab_pin.sym} 1820 -100 0 0 {name=l144 lab=VDDA}
T {static switch, minimum size} 1840 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=MINVP0 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 70 0 0 {name=l145 lab=VDDA}
C {lab_pin.sym} 1780 100 0 0 {name=l146 lab=TRIM0}
C {lab_pin.sym} 1820 130 0 0 {name=l147 lab=trimb0}
C {lab_pin.sym} 1820 100 0 0 {name=l148 lab=VDDA}
T {trim inverter} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MINVN0 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l149 lab=trimb0}
C {lab_pin.sym} 1780 200 0 0 {name=l150 lab=TRIM0}
C {lab_pin.sym} 1820 230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 0 0 {name=MTRIM1[1:0] L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 2080 -300 0 0 {name=l154 lab=pgate}
C {lab_pin.sym} 2120 -270 0 0 {name=l155 lab=leg1}
C {lab_pin.sym} 2120 -300 0 0 {name=l156 lab=VDDA}
T {2 units, 2/16 of nominal} 2140 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -100 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 0 {name=l157 lab=leg1}
C {lab_pin.sym} 2080 -100 0 0 {name=l158 lab=trimb1}
C {lab_pin.sym} 2120 -70 0 0 {name=l159 lab=IOUT}
C {lab_pin.sym} 2120 -100 0 0 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 100 0 0 {name=MINVP1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 70 0 0 {name=l161 lab=VDDA}
C {lab_pin.sym} 2080 100 0 0 {name=l162 lab=TRIM1}
C {lab_pin.sym} 2120 130 0 0 {name=l163 lab=trimb1}
C {lab_pin.sym} 2120 100 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=MINVN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 0 {name=l165 lab=trimb1}
C {lab_pin.sym} 2080 200 0 0 {name=l166 lab=TRIM1}
C {lab_pin.sym} 2120 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MTRIM2[3:0] L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -330 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l170 lab=pgate}
C {lab_pin.sym} 2420 -270 0 0 {name=l171 lab=leg2}
C {lab_pin.sym} 2420 -300 0 0 {name=l172 lab=VDDA}
T {4 units, 4/16 of nominal} 2440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MSW2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -130 0 0 {name=l173 lab=leg2}
C {lab_pin.sym} 2380 -100 0 0 {name=l174 lab=trimb2}
C {lab_pin.sym} 2420 -70 0 0 {name=l175 lab=IOUT}
C {lab_pin.sym} 2420 -100 0 0 {name=l176 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 100 0 0 {name=MINVP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 70 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 2380 100 0 0 {name=l178 lab=TRIM2}
C {lab_pin.sym} 2420 130 0 0 {name=l179 lab=trimb2}
C {lab_pin.sym} 2420 100 0 0 {name=l180 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=MINVN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 0 {name=l181 lab=trimb2}
C {lab_pin.sym} 2380 200 0 0 {name=l182 lab=TRIM2}
C {lab_pin.sym} 2420 230 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l184 lab=VSS}
T {TRIM[2:0] switch 1, 2 and 4 units onto IOUT, code 4 nominal} 1800 300 0 0 0.15 0.15 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=TRIM2}
C {opin.sym} -300 -100 0 0 {name=p6 lab=IOUT}
