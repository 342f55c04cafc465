v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vreg dir=out}
L 4 80 0 100 0 {}
T {vreg} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
L 4 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibleed dir=in}
L 4 -100 40 -80 40 {}
T {ibleed} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band2 dir=in}
L 4 -100 60 -80 60 {}
T {band2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=band1 dir=in}
L 4 -100 80 -80 80 {}
T {band1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=band0 dir=in}
L 4 -100 100 -80 100 {}
T {band0} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=en dir=in}
L 4 -100 120 -80 120 {}
T {en} -75 114 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -60 170 0 0 0.2 0.2 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
