v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDDA dir=inout}
L 7 -80 -30 -60 -30 {}
T {VDDA} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
L 7 -80 -10 -60 -10 {}
T {VSS} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=AC dir=in}
L 7 -80 10 -60 10 {}
T {AC} -55 5 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=DC dir=in}
L 7 -80 30 -60 30 {}
T {DC} -55 25 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 7 60 0 80 0 {}
T {OUT} 55 -5 0 1 0.15 0.15 {}
T {@symname} 0 -65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
