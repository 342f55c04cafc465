v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 20 -60 20 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
T {clk} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {q} 55 -6 0 1 0.15 0.15 {}
L 4 0 -20 0 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
T {vdd} 5 -40 0 0 0.15 0.15 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vss} 5 20 0 0 0.15 0.15 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
