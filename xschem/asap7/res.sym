v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist @value"
template="name=R1 value=1k"}
V {}
S {}
E {}
L 4 0 20 0 30 {}
L 4 0 -30 0 -20 {}
P 4 9 0 -20 7.5 -15 -7.5 -5 7.5 5 -7.5 15 0 20 0 20 0 20 0 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name @value} 15 -5 0 0 0.2 0.2 {}
