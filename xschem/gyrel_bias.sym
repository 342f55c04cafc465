v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -120 60 -120 60 100 -60 100 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=en dir=in}
L 4 -80 -100 -60 -100 {}
T {en} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=hold dir=in}
L 4 -80 -80 -60 -80 {}
T {hold} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=presel1 dir=in}
L 4 -80 -60 -60 -60 {}
T {presel1} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=presel0 dir=in}
L 4 -80 -40 -60 -40 {}
T {presel0} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pre5 dir=in}
L 4 -80 -20 -60 -20 {}
T {pre5} -55 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pre4 dir=in}
L 4 -80 0 -60 0 {}
T {pre4} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pre3 dir=in}
L 4 -80 20 -60 20 {}
T {pre3} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pre2 dir=in}
L 4 -80 40 -60 40 {}
T {pre2} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pre1 dir=in}
L 4 -80 60 -60 60 {}
T {pre1} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pre0 dir=in}
L 4 -80 80 -60 80 {}
T {pre0} -55 75 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=span_on dir=out}
L 4 60 -100 80 -100 {}
T {span_on} 55 -105 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ibias_reg dir=out}
L 4 60 -80 80 -80 {}
T {ibias_reg} 55 -85 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ibias_amp dir=out}
L 4 60 -60 80 -60 {}
T {ibias_amp} 55 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ibleed dir=out}
L 4 60 -40 80 -40 {}
T {ibleed} 55 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vctrl dir=in}
L 4 60 -20 80 -20 {}
T {vctrl} 55 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vpre dir=out}
L 4 60 0 80 0 {}
T {vpre} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} -50 -140 0 0 0.2 0.2 {}
