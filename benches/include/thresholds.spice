* Switch threshold replicas

* Diode-connected replicas at 0.1 uA a square, with the source at each nominal rail voltage and
* the body where the switch's own body is. vtpK and vtnK are the gate voltages at which the
* rail K switch's PMOS and NMOS start to conduct.
vr1 vr1 0 1.566
vr2 vr2 0 1.632
vr3 vr3 0 1.698
vr4 vr4 0 1.764
vr5 vr5 0 1.830
xp1 vtp1 vtp1 vr1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 vtp2 vtp2 vr2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 vtp3 vtp3 vr3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4 vtp4 vtp4 vr4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp5 vtp5 vtp5 vr5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ip1 vtp1 0 2u
ip2 vtp2 0 2u
ip3 vtp3 0 2u
ip4 vtp4 0 2u
ip5 vtp5 0 2u
xn1 vtn1 vtn1 vr1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 vtn2 vtn2 vr2 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 vtn3 vtn3 vr3 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn4 vtn4 vtn4 vr4 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn5 vtn5 vtn5 vr5 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
in1 vdda vtn1 2u
in2 vdda vtn2 2u
in3 vdda vtn3 2u
in4 vdda vtn4 2u
in5 vdda vtn5 2u
