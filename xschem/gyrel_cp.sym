v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -100 -200 100 -200 100 200 -100 200 -100 -200 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=up dir=in}
L 4 -120 -180 -100 -180 {}
T {up} -95 -186 0 0 0.15 0.15 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=upb dir=in}
L 4 -120 -160 -100 -160 {}
T {upb} -95 -166 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=dn dir=in}
L 4 -120 -140 -100 -140 {}
T {dn} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=dnb dir=in}
L 4 -120 -120 -100 -120 {}
T {dnb} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ibias dir=in}
L 4 -120 -100 -100 -100 {}
T {ibias} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=iamp dir=in}
L 4 -120 -80 -100 -80 {}
T {iamp} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=icp6 dir=in}
L 4 -120 -60 -100 -60 {}
T {icp6} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=icp5 dir=in}
L 4 -120 -40 -100 -40 {}
T {icp5} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=icp4 dir=in}
L 4 -120 -20 -100 -20 {}
T {icp4} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=icp3 dir=in}
L 4 -120 0 -100 0 {}
T {icp3} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=icp2 dir=in}
L 4 -120 20 -100 20 {}
T {icp2} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=icp1 dir=in}
L 4 -120 40 -100 40 {}
T {icp1} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=icp0 dir=in}
L 4 -120 60 -100 60 {}
T {icp0} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=vctrl dir=inout}
L 4 100 0 120 0 {}
T {vctrl} 95 -6 0 1 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
L 4 -120 80 -100 80 {}
T {en} -95 74 0 0 0.15 0.15 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
L 4 0 -220 0 -200 {}
T {vdd} 5 -195 0 0 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 5 180 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} -40 5 0 0 0.2 0.2 {}
