v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSS dir=inout}
L 7 -100 -140 -80 -140 {}
T {VSS} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SEL1 dir=in}
L 7 -100 -120 -80 -120 {}
T {SEL1} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=SEL2 dir=in}
L 7 -100 -100 -80 -100 {}
T {SEL2} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SEL3 dir=in}
L 7 -100 -80 -80 -80 {}
T {SEL3} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SEL4 dir=in}
L 7 -100 -60 -80 -60 {}
T {SEL4} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL5 dir=in}
L 7 -100 -40 -80 -40 {}
T {SEL5} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IN1 dir=in}
L 7 -100 80 -80 80 {}
T {IN1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IN2 dir=in}
L 7 -100 100 -80 100 {}
T {IN2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IN3 dir=in}
L 7 -100 120 -80 120 {}
T {IN3} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IN4 dir=in}
L 7 -100 140 -80 140 {}
T {IN4} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=IN5 dir=in}
L 7 -100 160 -80 160 {}
T {IN5} -75 154 0 0 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=OUT dir=out}
L 7 80 -160 100 -160 {}
T {OUT} 75 -166 0 1 0.15 0.15 {}
T {@symname} 0 -190 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
