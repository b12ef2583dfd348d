* Switch threshold replicas

* Diode-connected replicas of one switch finger (nfet_05v0_nvt, 10/0.9) at 0.1 uA a square,
* with the source at each nominal rail voltage and the body on VSS like the switch. vtnK is the
* gate voltage at which the rail K switch starts to conduct. The replica currents come from
* ground, so that they load no supply and hold with VDDA at 0 V.
vr1 vr1 0 1.566
vr2 vr2 0 1.632
vr3 vr3 0 1.698
vr4 vr4 0 1.764
vr5 vr5 0 1.830
xn1 vtn1 vtn1 vr1 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 vtn2 vtn2 vr2 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 vtn3 vtn3 vr3 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn4 vtn4 vtn4 vr4 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn5 vtn5 vtn5 vr5 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
in1 0 vtn1 1.11u
in2 0 vtn2 1.11u
in3 0 vtn3 1.11u
in4 0 vtn4 1.11u
in5 0 vtn5 1.11u
