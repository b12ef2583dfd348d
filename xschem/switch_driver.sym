v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDDA dir=inout}
L 7 -80 -70 -60 -70 {}
T {VDDA} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDDL dir=inout}
L 7 -80 -50 -60 -50 {}
T {VDDL} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 7 -80 -30 -60 -30 {}
T {VSS} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=WATCH dir=in}
L 7 -80 -10 -60 -10 {}
T {WATCH} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CHARGE dir=in}
L 7 -80 10 -60 10 {}
T {CHARGE} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RST_N dir=in}
L 7 -80 30 -60 30 {}
T {RST_N} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=FIRE dir=in}
L 7 -80 50 -60 50 {}
T {FIRE} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=STOP dir=in}
L 7 -80 70 -60 70 {}
T {STOP} -55 64 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=GN dir=out}
L 7 60 -70 80 -70 {}
T {GN} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=SEL dir=out}
L 7 60 -30 80 -30 {}
T {SEL} 55 -36 0 1 0.15 0.15 {}
T {@symname} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
