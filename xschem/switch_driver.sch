v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail switch driver} 0 -420 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=winb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=WATCH}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MWD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=wa}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=WATCH}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {wide pull-down, must win at VDDL 1.62 V against VDDA 3.6 V} 560 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MWD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=wb}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=winb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MWL1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=wa}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=wb}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDDA}
T {narrow long load, weak against the pull-downs} 1080 -60 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=wb}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=wa}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {weak keeper sets b low at power-up with VDDL absent, off whenever b is high} 1600 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CW1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 1820 30 0 0 {name=l30 lab=wa}
T {pulls a up with a fast VDDA ramp} 1860 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CW2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l31 lab=wb}
C {lab_pin.sym} 0 250 0 0 {name=l32 lab=VSS}
T {holds b at VSS as VDDA rises} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=MW3P L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 250 0 0 {name=l33 lab=SEL}
C {lab_pin.sym} 240 220 0 0 {name=l34 lab=wa}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=VDDA}
T {drives both muxes} 300 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 220 0 0 {name=MW3N L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 190 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=wa}
C {lab_pin.sym} 540 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 220 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=MW4P L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 250 0 0 {name=l41 lab=SELB}
C {lab_pin.sym} 760 220 0 0 {name=l42 lab=wb}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 800 220 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=MW4N L=0.5 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 190 0 0 {name=l45 lab=SELB}
C {lab_pin.sym} 1020 220 0 0 {name=l46 lab=wb}
C {lab_pin.sym} 1060 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 220 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 220 0 0 {name=MCI1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 250 0 0 {name=l49 lab=cinb}
C {lab_pin.sym} 1280 220 0 0 {name=l50 lab=CHARGE}
C {lab_pin.sym} 1320 190 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 1320 220 0 0 {name=l52 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 220 0 0 {name=MCI2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 190 0 0 {name=l53 lab=cinb}
C {lab_pin.sym} 1540 220 0 0 {name=l54 lab=CHARGE}
C {lab_pin.sym} 1580 250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 220 0 0 {name=MCD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 190 0 0 {name=l57 lab=ca}
C {lab_pin.sym} 1800 220 0 0 {name=l58 lab=CHARGE}
C {lab_pin.sym} 1840 250 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1840 220 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MCD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=cb}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=cinb}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 440 0 0 {name=MCL1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 470 0 0 {name=l65 lab=ca}
C {lab_pin.sym} 240 440 0 0 {name=l66 lab=cb}
C {lab_pin.sym} 280 410 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 280 440 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=MCL2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 470 0 0 {name=l69 lab=cb}
C {lab_pin.sym} 500 440 0 0 {name=l70 lab=ca}
C {lab_pin.sym} 540 410 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 540 440 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 440 0 0 {name=MCK1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 410 0 0 {name=l73 lab=cb}
C {lab_pin.sym} 760 440 0 0 {name=l74 lab=ca}
C {lab_pin.sym} 800 470 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=CC1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 1040 470 0 0 {name=l78 lab=ca}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=CC2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l79 lab=cb}
C {lab_pin.sym} 1300 470 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 440 0 0 {name=MC3P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 470 0 0 {name=l81 lab=charge_hv}
C {lab_pin.sym} 1540 440 0 0 {name=l82 lab=ca}
C {lab_pin.sym} 1580 410 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1580 440 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 440 0 0 {name=MC3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 410 0 0 {name=l85 lab=charge_hv}
C {lab_pin.sym} 1800 440 0 0 {name=l86 lab=ca}
C {lab_pin.sym} 1840 470 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1840 440 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MRI1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 0 {name=l89 lab=rinb}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=RST_N}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=VDDL}
C {lab_pin.sym} 20 660 0 0 {name=l92 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 660 0 0 {name=MRI2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 630 0 0 {name=l93 lab=rinb}
C {lab_pin.sym} 240 660 0 0 {name=l94 lab=RST_N}
C {lab_pin.sym} 280 690 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 280 660 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MRD1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 630 0 0 {name=l97 lab=ra}
C {lab_pin.sym} 500 660 0 0 {name=l98 lab=RST_N}
C {lab_pin.sym} 540 690 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 540 660 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 660 0 0 {name=MRD2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 630 0 0 {name=l101 lab=rb}
C {lab_pin.sym} 760 660 0 0 {name=l102 lab=rinb}
C {lab_pin.sym} 800 690 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 660 0 0 {name=MRL1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 690 0 0 {name=l105 lab=ra}
C {lab_pin.sym} 1020 660 0 0 {name=l106 lab=rb}
C {lab_pin.sym} 1060 630 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 1060 660 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 660 0 0 {name=MRL2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 690 0 0 {name=l109 lab=rb}
C {lab_pin.sym} 1280 660 0 0 {name=l110 lab=ra}
C {lab_pin.sym} 1320 630 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} 1320 660 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 660 0 0 {name=MRK1 L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 630 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 1540 660 0 0 {name=l114 lab=ra}
C {lab_pin.sym} 1580 690 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1580 660 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 660 0 0 {name=CR1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 1820 690 0 0 {name=l118 lab=ra}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=CR2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l119 lab=rb}
C {lab_pin.sym} 0 910 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 880 0 0 {name=MR3P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 910 0 0 {name=l121 lab=reset_hv}
C {lab_pin.sym} 240 880 0 0 {name=l122 lab=ra}
C {lab_pin.sym} 280 850 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 280 880 0 0 {name=l124 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 880 0 0 {name=MR3N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 850 0 0 {name=l125 lab=reset_hv}
C {lab_pin.sym} 500 880 0 0 {name=l126 lab=ra}
C {lab_pin.sym} 540 910 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 540 880 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 880 0 0 {name=ME1P1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 910 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 760 880 0 0 {name=l130 lab=SEL}
C {lab_pin.sym} 800 850 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 800 880 0 0 {name=l132 lab=VDDA}
T {enable, watched and charging out of reset} 820 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 880 0 0 {name=ME1P2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 910 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 1020 880 0 0 {name=l134 lab=charge_hv}
C {lab_pin.sym} 1060 850 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 1060 880 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 880 0 0 {name=ME1P3 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 910 0 0 {name=l137 lab=enb}
C {lab_pin.sym} 1280 880 0 0 {name=l138 lab=reset_hv}
C {lab_pin.sym} 1320 850 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 1320 880 0 0 {name=l140 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 880 0 0 {name=ME1N1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 850 0 0 {name=l141 lab=enb}
C {lab_pin.sym} 1540 880 0 0 {name=l142 lab=SEL}
C {lab_pin.sym} 1580 910 0 0 {name=l143 lab=me1_1}
C {lab_pin.sym} 1580 880 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 880 0 0 {name=ME1N2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 850 0 0 {name=l145 lab=me1_1}
C {lab_pin.sym} 1800 880 0 0 {name=l146 lab=charge_hv}
C {lab_pin.sym} 1840 910 0 0 {name=l147 lab=me1_2}
C {lab_pin.sym} 1840 880 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=ME1N3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 0 {name=l149 lab=me1_2}
C {lab_pin.sym} -20 1100 0 0 {name=l150 lab=reset_hv}
C {lab_pin.sym} 20 1130 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1100 0 0 {name=ME2P L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1130 0 0 {name=l153 lab=en}
C {lab_pin.sym} 240 1100 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 280 1070 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 280 1100 0 0 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1100 0 0 {name=ME2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1070 0 0 {name=l157 lab=en}
C {lab_pin.sym} 500 1100 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 540 1130 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 540 1100 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1100 0 0 {name=MA1P1 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1130 0 0 {name=l161 lab=ma1_1}
C {lab_pin.sym} 760 1100 0 0 {name=l162 lab=FIRE}
C {lab_pin.sym} 800 1070 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 800 1100 0 0 {name=l164 lab=VDDA}
T {arms only while FIRE and STOP are low} 820 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1100 0 0 {name=MA1P2 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1130 0 0 {name=l165 lab=ma1_2}
C {lab_pin.sym} 1020 1100 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 1060 1070 0 0 {name=l167 lab=ma1_1}
C {lab_pin.sym} 1060 1100 0 0 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1100 0 0 {name=MA1P3 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1130 0 0 {name=l169 lab=arm}
C {lab_pin.sym} 1280 1100 0 0 {name=l170 lab=STOP}
C {lab_pin.sym} 1320 1070 0 0 {name=l171 lab=ma1_2}
C {lab_pin.sym} 1320 1100 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1100 0 0 {name=MA1N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1070 0 0 {name=l173 lab=arm}
C {lab_pin.sym} 1540 1100 0 0 {name=l174 lab=FIRE}
C {lab_pin.sym} 1580 1130 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1580 1100 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1100 0 0 {name=MA1N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1070 0 0 {name=l177 lab=arm}
C {lab_pin.sym} 1800 1100 0 0 {name=l178 lab=enb}
C {lab_pin.sym} 1840 1130 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1840 1100 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1320 0 0 {name=MA1N3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 0 {name=l181 lab=arm}
C {lab_pin.sym} -20 1320 0 0 {name=l182 lab=STOP}
C {lab_pin.sym} 20 1350 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1320 0 0 {name=MA2P1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1350 0 0 {name=l185 lab=ma2_1}
C {lab_pin.sym} 240 1320 0 0 {name=l186 lab=arm}
C {lab_pin.sym} 280 1290 0 0 {name=l187 lab=VDDA}
C {lab_pin.sym} 280 1320 0 0 {name=l188 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1320 0 0 {name=MA2P2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1350 0 0 {name=l189 lab=armedb}
C {lab_pin.sym} 500 1320 0 0 {name=l190 lab=armed}
C {lab_pin.sym} 540 1290 0 0 {name=l191 lab=ma2_1}
C {lab_pin.sym} 540 1320 0 0 {name=l192 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1320 0 0 {name=MA2N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1290 0 0 {name=l193 lab=armedb}
C {lab_pin.sym} 760 1320 0 0 {name=l194 lab=arm}
C {lab_pin.sym} 800 1350 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 800 1320 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1320 0 0 {name=MA2N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1290 0 0 {name=l197 lab=armedb}
C {lab_pin.sym} 1020 1320 0 0 {name=l198 lab=armed}
C {lab_pin.sym} 1060 1350 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1060 1320 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1320 0 0 {name=MA3P1 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1350 0 0 {name=l201 lab=ma3_1}
C {lab_pin.sym} 1280 1320 0 0 {name=l202 lab=STOP}
C {lab_pin.sym} 1320 1290 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 1320 1320 0 0 {name=l204 lab=VDDA}
T {STOP or a lost enable clears the arm} 1340 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1320 0 0 {name=MA3P2 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1350 0 0 {name=l205 lab=ma3_2}
C {lab_pin.sym} 1540 1320 0 0 {name=l206 lab=enb}
C {lab_pin.sym} 1580 1290 0 0 {name=l207 lab=ma3_1}
C {lab_pin.sym} 1580 1320 0 0 {name=l208 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1320 0 0 {name=MA3P3 L=0.5 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1350 0 0 {name=l209 lab=armed}
C {lab_pin.sym} 1800 1320 0 0 {name=l210 lab=armedb}
C {lab_pin.sym} 1840 1290 0 0 {name=l211 lab=ma3_2}
C {lab_pin.sym} 1840 1320 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1540 0 0 {name=MA3N1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 0 {name=l213 lab=armed}
C {lab_pin.sym} -20 1540 0 0 {name=l214 lab=STOP}
C {lab_pin.sym} 20 1570 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1540 0 0 {name=MA3N2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1510 0 0 {name=l217 lab=armed}
C {lab_pin.sym} 240 1540 0 0 {name=l218 lab=enb}
C {lab_pin.sym} 280 1570 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 280 1540 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1540 0 0 {name=MA3N3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1510 0 0 {name=l221 lab=armed}
C {lab_pin.sym} 500 1540 0 0 {name=l222 lab=armedb}
C {lab_pin.sym} 540 1570 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 540 1540 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1540 0 0 {name=MG1P1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1570 0 0 {name=l225 lab=closeb}
C {lab_pin.sym} 760 1540 0 0 {name=l226 lab=FIRE}
C {lab_pin.sym} 800 1510 0 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 800 1540 0 0 {name=l228 lab=VDDA}
T {FIRE takes the shortest path to the gates} 820 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1540 0 0 {name=MG1P2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1570 0 0 {name=l229 lab=closeb}
C {lab_pin.sym} 1020 1540 0 0 {name=l230 lab=armed}
C {lab_pin.sym} 1060 1510 0 0 {name=l231 lab=VDDA}
C {lab_pin.sym} 1060 1540 0 0 {name=l232 lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1540 0 0 {name=MG1P3 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1570 0 0 {name=l233 lab=closeb}
C {lab_pin.sym} 1280 1540 0 0 {name=l234 lab=en}
C {lab_pin.sym} 1320 1510 0 0 {name=l235 lab=VDDA}
C {lab_pin.sym} 1320 1540 0 0 {name=l236 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1540 0 0 {name=MG1N1 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1510 0 0 {name=l237 lab=closeb}
C {lab_pin.sym} 1540 1540 0 0 {name=l238 lab=FIRE}
C {lab_pin.sym} 1580 1570 0 0 {name=l239 lab=mg1_1}
C {lab_pin.sym} 1580 1540 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1540 0 0 {name=MG1N2 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1510 0 0 {name=l241 lab=mg1_1}
C {lab_pin.sym} 1800 1540 0 0 {name=l242 lab=armed}
C {lab_pin.sym} 1840 1570 0 0 {name=l243 lab=mg1_2}
C {lab_pin.sym} 1840 1540 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1760 0 0 {name=MG1N3 L=0.5 W=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 0 {name=l245 lab=mg1_2}
C {lab_pin.sym} -20 1760 0 0 {name=l246 lab=en}
C {lab_pin.sym} 20 1790 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1760 0 0 {name=MG2P L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1790 0 0 {name=l249 lab=gpre}
C {lab_pin.sym} 240 1760 0 0 {name=l250 lab=closeb}
C {lab_pin.sym} 280 1730 0 0 {name=l251 lab=VDDA}
C {lab_pin.sym} 280 1760 0 0 {name=l252 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1760 0 0 {name=MG2N L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1730 0 0 {name=l253 lab=gpre}
C {lab_pin.sym} 500 1760 0 0 {name=l254 lab=closeb}
C {lab_pin.sym} 540 1790 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 540 1760 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1760 0 0 {name=MG3P L=0.5 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1790 0 0 {name=l257 lab=GP}
C {lab_pin.sym} 760 1760 0 0 {name=l258 lab=gpre}
C {lab_pin.sym} 800 1730 0 0 {name=l259 lab=VDDA}
C {lab_pin.sym} 800 1760 0 0 {name=l260 lab=VDDA}
T {up to 10 pF of switch gate in about 10 ns} 820 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1760 0 0 {name=MG3N L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1730 0 0 {name=l261 lab=GP}
C {lab_pin.sym} 1020 1760 0 0 {name=l262 lab=gpre}
C {lab_pin.sym} 1060 1790 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1060 1760 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1760 0 0 {name=MG4P L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1790 0 0 {name=l265 lab=close}
C {lab_pin.sym} 1280 1760 0 0 {name=l266 lab=closeb}
C {lab_pin.sym} 1320 1730 0 0 {name=l267 lab=VDDA}
C {lab_pin.sym} 1320 1760 0 0 {name=l268 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1760 0 0 {name=MG4N L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1730 0 0 {name=l269 lab=close}
C {lab_pin.sym} 1540 1760 0 0 {name=l270 lab=closeb}
C {lab_pin.sym} 1580 1790 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1580 1760 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 1760 0 0 {name=MG5P L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1790 0 0 {name=l273 lab=npre}
C {lab_pin.sym} 1800 1760 0 0 {name=l274 lab=close}
C {lab_pin.sym} 1840 1730 0 0 {name=l275 lab=VDDA}
C {lab_pin.sym} 1840 1760 0 0 {name=l276 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1980 0 0 {name=MG5N L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1950 0 0 {name=l277 lab=npre}
C {lab_pin.sym} -20 1980 0 0 {name=l278 lab=close}
C {lab_pin.sym} 20 2010 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 20 1980 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1980 0 0 {name=MG6P L=0.5 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2010 0 0 {name=l281 lab=GN}
C {lab_pin.sym} 240 1980 0 0 {name=l282 lab=npre}
C {lab_pin.sym} 280 1950 0 0 {name=l283 lab=VDDA}
C {lab_pin.sym} 280 1980 0 0 {name=l284 lab=VDDA}
T {up to 10 pF, the native NMOS gate is the larger} 300 1920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1980 0 0 {name=MG6N L=0.5 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1950 0 0 {name=l285 lab=GN}
C {lab_pin.sym} 500 1980 0 0 {name=l286 lab=npre}
C {lab_pin.sym} 540 2010 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 540 1980 0 0 {name=l288 lab=VSS}
C {iopin.sym} -400 -780 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -740 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p4 lab=WATCH}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=CHARGE}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=FIRE}
C {ipin.sym} -400 -500 0 0 {name=p8 lab=STOP}
C {opin.sym} -400 -460 0 0 {name=p9 lab=GN}
C {opin.sym} -400 -420 0 0 {name=p10 lab=GP}
C {opin.sym} -400 -380 0 0 {name=p11 lab=SEL}
C {opin.sym} -400 -340 0 0 {name=p12 lab=SELB}
