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
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 7 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=COIL dir=inout}
L 7 -100 0 -80 0 {}
T {COIL} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=RAIL dir=inout}
L 7 80 -40 100 -40 {}
T {RAIL} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GN dir=in}
L 7 -100 20 -80 20 {}
T {GN} -75 14 0 0 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
