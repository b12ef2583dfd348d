v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDDL dir=inout}
L 7 -80 -20 -60 -20 {}
T {VDDL} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
L 7 -80 0 -60 0 {}
T {VSS} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IN dir=in}
L 7 -80 20 -60 20 {}
T {IN} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
L 7 60 -20 80 -20 {}
T {OUT} 55 -26 0 1 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
