v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
T {clk} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sel2 dir=in}
T {sel2} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=sel1 dir=in}
T {sel1} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sel0 dir=in}
T {sel0} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=fdiv dir=out}
T {fdiv} 55 -36 0 1 0.15 0.15 {}
L 4 0 -50 0 -70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {vdd} 5 -70 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} 5 50 0 0 0.15 0.15 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -85 0 0 0.2 0.2 {}
