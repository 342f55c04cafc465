v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vctrl dir=inout}
L 4 60 -20 80 -20 {}
T {vctrl} 55 -25 0 1 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vpre dir=in}
L 4 -80 -20 -60 -20 {}
T {vpre} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=hold dir=in}
L 4 -80 0 -60 0 {}
T {hold} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 60 0 80 0 {}
T {vdd} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 15 0 1 0.15 0.15 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
