v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference tap string} 0 -400 0 0 0.4 0.4 {}
T {five equal segments of 13.2 kOhm, 66 mV each at 5 uA} 0 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -160 0 0 {name=RSEG1 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=TAP1}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=VMID}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=CTAP1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=TAP1}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -160 0 0 {name=RSEG2 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -190 0 0 {name=l6 lab=TAP2}
C {lab_pin.sym} 100 -130 0 0 {name=l7 lab=TAP1}
C {lab_pin.sym} 80 -160 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=CTAP2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l9 lab=TAP2}
C {lab_pin.sym} 100 90 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -160 0 0 {name=RSEG3 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -190 0 0 {name=l11 lab=TAP3}
C {lab_pin.sym} 200 -130 0 0 {name=l12 lab=TAP2}
C {lab_pin.sym} 180 -160 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 60 0 0 {name=CTAP3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l14 lab=TAP3}
C {lab_pin.sym} 200 90 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -160 0 0 {name=RSEG4 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -190 0 0 {name=l16 lab=TAP4}
C {lab_pin.sym} 300 -130 0 0 {name=l17 lab=TAP3}
C {lab_pin.sym} 280 -160 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=CTAP4 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l19 lab=TAP4}
C {lab_pin.sym} 300 90 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -160 0 0 {name=RSEG5 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -190 0 0 {name=l21 lab=TAP5}
C {lab_pin.sym} 400 -130 0 0 {name=l22 lab=TAP4}
C {lab_pin.sym} 380 -160 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=CTAP5 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=TAP5}
C {lab_pin.sym} 400 90 0 0 {name=l25 lab=VSS}
T {3.2 pF on each tap holds it against comparator and mux kickback} 0 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -160 0 0 {name=RDUMMY1 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -190 0 0 {name=l26 lab=VMID}
C {lab_pin.sym} -200 -130 0 0 {name=l27 lab=VMID}
C {lab_pin.sym} -220 -160 0 0 {name=l28 lab=VSS}
T {end dummy} -170 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -160 0 0 {name=RDUMMY2 L=27 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -190 0 0 {name=l29 lab=TAP5}
C {lab_pin.sym} 600 -130 0 0 {name=l30 lab=TAP5}
C {lab_pin.sym} 580 -160 0 0 {name=l31 lab=VSS}
T {end dummy} 630 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -160 0 0 {name=RFEED L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -190 0 0 {name=l32 lab=TOP}
C {lab_pin.sym} 800 -130 0 0 {name=l33 lab=TAP5}
C {lab_pin.sym} 780 -160 0 0 {name=l34 lab=VSS}
T {feed contact, 0.9 kOhm, keeps TAP5 a sense point off the current entry} 830 -220 0 0 0.15 0.15 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VMID}
C {opin.sym} -500 -220 0 0 {name=p3 lab=TAP1}
C {opin.sym} -500 -180 0 0 {name=p4 lab=TAP2}
C {opin.sym} -500 -140 0 0 {name=p5 lab=TAP3}
C {opin.sym} -500 -100 0 0 {name=p6 lab=TAP4}
C {opin.sym} -500 -60 0 0 {name=p7 lab=TAP5}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=VSS}
