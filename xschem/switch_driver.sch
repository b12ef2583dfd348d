v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail switch driver} 0 -420 0 0 0.4 0.4 {}
T {WATCH level shifter} -200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MWI1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=winb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WATCH}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {thick-oxide inverter on VDDL} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MWI2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=WATCH}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=winb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MWD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=WATCH}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=wa}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {wide pull-downs win at VDDL 1.62 V against VDDA 3.6 V} 560 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MWD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=winb}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=wb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MWL1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=wa}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=wb}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDDA}
T {narrow long loads, weak against the pull-downs} 1080 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MWL2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=wb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=wa}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MWK1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=wa}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=wb}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {weak keeper, sets b low at power-up with VDDL absent} 1600 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CW1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=wa}
T {pulls a up on a fast VDDA ramp} 1860 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CW2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=wb}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=VSS}
T {holds b at VSS as VDDA rises} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=MW3P L=8 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 250 0 0 {name=l33 lab=SEL}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=wa}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=VDDA}
T {drives both muxes, slow rise so the old rail opens first} 300 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=MW3N L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=wa}
C {lab_pin.sym} 540 190 0 0 {name=l39 lab=SEL}
C {lab_pin.sym} 540 220 0 0 {name=l40 lab=VSS}
T {CHARGE level shifter, sized as the WATCH one} -200 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MCI1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=cinb}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=CHARGE}
C {lab_pin.sym} 20 670 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 700 0 0 {name=MCI2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 730 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 240 700 0 0 {name=l46 lab=CHARGE}
C {lab_pin.sym} 280 670 0 0 {name=l47 lab=cinb}
C {lab_pin.sym} 280 700 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 700 0 0 {name=MCD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 730 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 500 700 0 0 {name=l50 lab=CHARGE}
C {lab_pin.sym} 540 670 0 0 {name=l51 lab=ca}
C {lab_pin.sym} 540 700 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 700 0 0 {name=MCD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 730 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 760 700 0 0 {name=l54 lab=cinb}
C {lab_pin.sym} 800 670 0 0 {name=l55 lab=cb}
C {lab_pin.sym} 800 700 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 700 0 0 {name=MCL1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 730 0 0 {name=l57 lab=ca}
C {lab_pin.sym} 1020 700 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 1060 670 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 1060 700 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 700 0 0 {name=MCL2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 730 0 0 {name=l61 lab=cb}
C {lab_pin.sym} 1280 700 0 0 {name=l62 lab=ca}
C {lab_pin.sym} 1320 670 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 1320 700 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 700 0 0 {name=MCK1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 730 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1540 700 0 0 {name=l66 lab=ca}
C {lab_pin.sym} 1580 670 0 0 {name=l67 lab=cb}
C {lab_pin.sym} 1580 700 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 700 0 0 {name=CC1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1820 730 0 0 {name=l70 lab=ca}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=CC2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 890 0 0 {name=l71 lab=cb}
C {lab_pin.sym} 0 950 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 920 0 0 {name=MC3P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 950 0 0 {name=l73 lab=charge_hv}
C {lab_pin.sym} 240 920 0 0 {name=l74 lab=ca}
C {lab_pin.sym} 280 890 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 280 920 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 920 0 0 {name=MC3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 950 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 500 920 0 0 {name=l78 lab=ca}
C {lab_pin.sym} 540 890 0 0 {name=l79 lab=charge_hv}
C {lab_pin.sym} 540 920 0 0 {name=l80 lab=VSS}
T {RST_N input on VDDA, also the VDDL detector} -200 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MRI1 L=16 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l81 lab=rinb}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=RST_N}
C {lab_pin.sym} 20 1370 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=l84 lab=VDDA}
T {long pull-up resets while RST_N or VDDL is low, 0.07 to 0.27 uA while running} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1400 0 0 {name=MRI2 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1430 0 0 {name=l85 lab=rmid}
C {lab_pin.sym} 240 1400 0 0 {name=l86 lab=RST_N}
C {lab_pin.sym} 280 1370 0 0 {name=l87 lab=rinb}
C {lab_pin.sym} 280 1400 0 0 {name=l88 lab=VSS}
T {long stack, lets go of reset only above 1.2 to 1.3 V of VDDL} 300 1315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1400 0 0 {name=MRI3 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1430 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 500 1400 0 0 {name=l90 lab=VDDL}
C {lab_pin.sym} 540 1370 0 0 {name=l91 lab=rmid}
C {lab_pin.sym} 540 1400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1400 0 0 {name=MR3P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1430 0 0 {name=l93 lab=reset_hv}
C {lab_pin.sym} 760 1400 0 0 {name=l94 lab=rinb}
C {lab_pin.sym} 800 1370 0 0 {name=l95 lab=VDDA}
C {lab_pin.sym} 800 1400 0 0 {name=l96 lab=VDDA}
T {light load on rinb keeps reset fast} 820 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1400 0 0 {name=MR3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1430 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l98 lab=rinb}
C {lab_pin.sym} 1060 1370 0 0 {name=l99 lab=reset_hv}
C {lab_pin.sym} 1060 1400 0 0 {name=l100 lab=VSS}
T {Enable, watched and charging out of reset} -200 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1880 0 0 {name=ME1P1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1910 0 0 {name=l101 lab=enb}
C {lab_pin.sym} -20 1880 0 0 {name=l102 lab=SEL}
C {lab_pin.sym} 20 1850 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 20 1880 0 0 {name=l104 lab=VDDA}
T {small static gates, far inside the 1.3 us handover} 40 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1880 0 0 {name=ME1P2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1910 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 240 1880 0 0 {name=l106 lab=charge_hv}
C {lab_pin.sym} 280 1850 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 280 1880 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1880 0 0 {name=ME1P3 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1910 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 500 1880 0 0 {name=l110 lab=reset_hv}
C {lab_pin.sym} 540 1850 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 540 1880 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1880 0 0 {name=ME1N1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1910 0 0 {name=l113 lab=me1_1}
C {lab_pin.sym} 760 1880 0 0 {name=l114 lab=SEL}
C {lab_pin.sym} 800 1850 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 800 1880 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1880 0 0 {name=ME1N2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1910 0 0 {name=l117 lab=me1_2}
C {lab_pin.sym} 1020 1880 0 0 {name=l118 lab=charge_hv}
C {lab_pin.sym} 1060 1850 0 0 {name=l119 lab=me1_1}
C {lab_pin.sym} 1060 1880 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1880 0 0 {name=ME1N3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1910 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1280 1880 0 0 {name=l122 lab=reset_hv}
C {lab_pin.sym} 1320 1850 0 0 {name=l123 lab=me1_2}
C {lab_pin.sym} 1320 1880 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1880 0 0 {name=ME2P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1910 0 0 {name=l125 lab=en}
C {lab_pin.sym} 1540 1880 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1580 1850 0 0 {name=l127 lab=VDDA}
C {lab_pin.sym} 1580 1880 0 0 {name=l128 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1880 0 0 {name=ME2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1910 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1800 1880 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1840 1850 0 0 {name=l131 lab=en}
C {lab_pin.sym} 1840 1880 0 0 {name=l132 lab=VSS}
T {Arm latch, set while FIRE and STOP are low} -200 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2360 0 0 {name=MA1P1 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2390 0 0 {name=l133 lab=ma1_1}
C {lab_pin.sym} -20 2360 0 0 {name=l134 lab=FIRE}
C {lab_pin.sym} 20 2330 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 20 2360 0 0 {name=l136 lab=VDDA}
T {three PMOS in series, so 1.5 wide} 40 2300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 2360 0 0 {name=MA1P2 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2390 0 0 {name=l137 lab=ma1_2}
C {lab_pin.sym} 240 2360 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 280 2330 0 0 {name=l139 lab=ma1_1}
C {lab_pin.sym} 280 2360 0 0 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2360 0 0 {name=MA1P3 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2390 0 0 {name=l141 lab=arm}
C {lab_pin.sym} 500 2360 0 0 {name=l142 lab=STOP}
C {lab_pin.sym} 540 2330 0 0 {name=l143 lab=ma1_2}
C {lab_pin.sym} 540 2360 0 0 {name=l144 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 2360 0 0 {name=MA1N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2390 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 760 2360 0 0 {name=l146 lab=FIRE}
C {lab_pin.sym} 800 2330 0 0 {name=l147 lab=arm}
C {lab_pin.sym} 800 2360 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2360 0 0 {name=MA1N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2390 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1020 2360 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 1060 2330 0 0 {name=l151 lab=arm}
C {lab_pin.sym} 1060 2360 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2360 0 0 {name=MA1N3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2390 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1280 2360 0 0 {name=l154 lab=STOP}
C {lab_pin.sym} 1320 2330 0 0 {name=l155 lab=arm}
C {lab_pin.sym} 1320 2360 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 2360 0 0 {name=MA2P1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2390 0 0 {name=l157 lab=ma2_1}
C {lab_pin.sym} 1540 2360 0 0 {name=l158 lab=arm}
C {lab_pin.sym} 1580 2330 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 1580 2360 0 0 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 2360 0 0 {name=MA2P2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2390 0 0 {name=l161 lab=armedb}
C {lab_pin.sym} 1800 2360 0 0 {name=l162 lab=armed}
C {lab_pin.sym} 1840 2330 0 0 {name=l163 lab=ma2_1}
C {lab_pin.sym} 1840 2360 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2580 0 0 {name=MA2N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2610 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} -20 2580 0 0 {name=l166 lab=arm}
C {lab_pin.sym} 20 2550 0 0 {name=l167 lab=armedb}
C {lab_pin.sym} 20 2580 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 2580 0 0 {name=MA2N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2610 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 240 2580 0 0 {name=l170 lab=armed}
C {lab_pin.sym} 280 2550 0 0 {name=l171 lab=armedb}
C {lab_pin.sym} 280 2580 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2580 0 0 {name=MA3P1 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 2610 0 0 {name=l173 lab=ma3_1}
C {lab_pin.sym} 500 2580 0 0 {name=l174 lab=STOP}
C {lab_pin.sym} 540 2550 0 0 {name=l175 lab=VDDA}
C {lab_pin.sym} 540 2580 0 0 {name=l176 lab=VDDA}
T {STOP or a lost enable clears the arm} 560 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 2580 0 0 {name=MA3P2 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 2610 0 0 {name=l177 lab=ma3_2}
C {lab_pin.sym} 760 2580 0 0 {name=l178 lab=enb}
C {lab_pin.sym} 800 2550 0 0 {name=l179 lab=ma3_1}
C {lab_pin.sym} 800 2580 0 0 {name=l180 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 2580 0 0 {name=MA3P3 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 2610 0 0 {name=l181 lab=armed}
C {lab_pin.sym} 1020 2580 0 0 {name=l182 lab=armedb}
C {lab_pin.sym} 1060 2550 0 0 {name=l183 lab=ma3_2}
C {lab_pin.sym} 1060 2580 0 0 {name=l184 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 2580 0 0 {name=MA3N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 2610 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1280 2580 0 0 {name=l186 lab=STOP}
C {lab_pin.sym} 1320 2550 0 0 {name=l187 lab=armed}
C {lab_pin.sym} 1320 2580 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 2580 0 0 {name=MA3N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2610 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1540 2580 0 0 {name=l190 lab=enb}
C {lab_pin.sym} 1580 2550 0 0 {name=l191 lab=armed}
C {lab_pin.sym} 1580 2580 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 2580 0 0 {name=MA3N3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2610 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 1800 2580 0 0 {name=l194 lab=armedb}
C {lab_pin.sym} 1840 2550 0 0 {name=l195 lab=armed}
C {lab_pin.sym} 1840 2580 0 0 {name=l196 lab=VSS}
T {Gate drive} -200 2880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3060 0 0 {name=MG1P1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3090 0 0 {name=l197 lab=closeb}
C {lab_pin.sym} -20 3060 0 0 {name=l198 lab=FIRE}
C {lab_pin.sym} 20 3030 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 20 3060 0 0 {name=l200 lab=VDDA}
T {FIRE takes the shortest path to the gate} 40 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 3060 0 0 {name=MG1P2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 3090 0 0 {name=l201 lab=closeb}
C {lab_pin.sym} 240 3060 0 0 {name=l202 lab=armed}
C {lab_pin.sym} 280 3030 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 280 3060 0 0 {name=l204 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3060 0 0 {name=MG1P3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 3090 0 0 {name=l205 lab=closeb}
C {lab_pin.sym} 500 3060 0 0 {name=l206 lab=en}
C {lab_pin.sym} 540 3030 0 0 {name=l207 lab=VDDA}
C {lab_pin.sym} 540 3060 0 0 {name=l208 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 3060 0 0 {name=MG1N1 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 3090 0 0 {name=l209 lab=mg1_1}
C {lab_pin.sym} 760 3060 0 0 {name=l210 lab=FIRE}
C {lab_pin.sym} 800 3030 0 0 {name=l211 lab=closeb}
C {lab_pin.sym} 800 3060 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 3060 0 0 {name=MG1N2 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 3090 0 0 {name=l213 lab=mg1_2}
C {lab_pin.sym} 1020 3060 0 0 {name=l214 lab=armed}
C {lab_pin.sym} 1060 3030 0 0 {name=l215 lab=mg1_1}
C {lab_pin.sym} 1060 3060 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 3060 0 0 {name=MG1N3 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 3090 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1280 3060 0 0 {name=l218 lab=en}
C {lab_pin.sym} 1320 3030 0 0 {name=l219 lab=mg1_2}
C {lab_pin.sym} 1320 3060 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 3060 0 0 {name=MG4P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 3090 0 0 {name=l221 lab=close}
C {lab_pin.sym} 1540 3060 0 0 {name=l222 lab=closeb}
C {lab_pin.sym} 1580 3030 0 0 {name=l223 lab=VDDA}
C {lab_pin.sym} 1580 3060 0 0 {name=l224 lab=VDDA}
T {taper of four} 1600 2975 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 3060 0 0 {name=MG4N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 3090 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1800 3060 0 0 {name=l226 lab=closeb}
C {lab_pin.sym} 1840 3030 0 0 {name=l227 lab=close}
C {lab_pin.sym} 1840 3060 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3280 0 0 {name=MG5P L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3310 0 0 {name=l229 lab=npre}
C {lab_pin.sym} -20 3280 0 0 {name=l230 lab=close}
C {lab_pin.sym} 20 3250 0 0 {name=l231 lab=VDDA}
C {lab_pin.sym} 20 3280 0 0 {name=l232 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3280 0 0 {name=MG5N L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 3310 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 240 3280 0 0 {name=l234 lab=close}
C {lab_pin.sym} 280 3250 0 0 {name=l235 lab=npre}
C {lab_pin.sym} 280 3280 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3280 0 0 {name=MG6P L=0.5 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 3310 0 0 {name=l237 lab=GN}
C {lab_pin.sym} 500 3280 0 0 {name=l238 lab=npre}
C {lab_pin.sym} 540 3250 0 0 {name=l239 lab=VDDA}
C {lab_pin.sym} 540 3280 0 0 {name=l240 lab=VDDA}
T {about 4 pF of switch gate in 9 to 11 ns} 560 3170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 3280 0 0 {name=MG6N L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 3310 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 760 3280 0 0 {name=l242 lab=npre}
C {lab_pin.sym} 800 3250 0 0 {name=l243 lab=GN}
C {lab_pin.sym} 800 3280 0 0 {name=l244 lab=VSS}
C {iopin.sym} -400 -780 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -740 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p4 lab=WATCH}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=CHARGE}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=FIRE}
C {ipin.sym} -400 -500 0 0 {name=p8 lab=STOP}
C {opin.sym} -400 -460 0 0 {name=p9 lab=GN}
C {opin.sym} -400 -420 0 0 {name=p10 lab=SEL}
