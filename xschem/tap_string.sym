v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TOP dir=inout}
L 7 -100 -40 -80 -40 {}
T {TOP} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VMID dir=inout}
L 7 -100 -20 -80 -20 {}
T {VMID} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=TAP1 dir=out}
L 7 80 -40 100 -40 {}
T {TAP1} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=TAP2 dir=out}
L 7 80 -20 100 -20 {}
T {TAP2} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=TAP3 dir=out}
L 7 80 0 100 0 {}
T {TAP3} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=TAP4 dir=out}
L 7 80 20 100 20 {}
T {TAP4} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=TAP5 dir=out}
L 7 80 40 100 40 {}
T {TAP5} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
L 7 -100 0 -80 0 {}
T {VSS} -75 -6 0 0 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
