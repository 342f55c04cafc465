v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold drivers} 0 -420 0 0 0.2 0.2 {}
T {first inverter drives the pfet gates} 60 -345 0 0 0.2 0.2 {}
T {edges need not be fast} 60 -225 0 0 0.2 0.2 {}
T {second inverter drives the nfet gates} 460 -345 0 0 0.2 0.2 {}
T {same as N2} 460 -225 0 0 0.2 0.2 {}
T {preset switches} 800 -420 0 0 0.2 0.2 {}
T {240 fins with N6 give 65 to 91 Ohm at ss 125 C, rvt for leakage} 860 -345 0 0 0.2 0.2 {}
T {carries the high preset} 860 -225 0 0 0.2 0.2 {}
T {8 fins, only C2 hangs here because R ties vctrl to the C1 node} 1460 -345 0 0 0.2 0.2 {}
T {matches N7} 1460 -225 0 0 0.2 0.2 {}
T {filter} 0 0 0 0 0.2 0.2 {}
T {zero near fc/3.6: the tail R C1 of an acquisition ends within 250 ns at ss} 60 55 0 0 0.2 0.2 {}
T {ripple pole near 8 fc} 760 55 0 0 0.2 0.2 {}
T {wire loads} 1100 0 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=holdb}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 -180 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 -300 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=holdd}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 400 -180 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=holdd}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=holdb}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -180 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 -300 0 0 {name=N5 model=nmos_rvt l=20n nfin=240}
C {lab_pin.sym} 820 -330 0 0 {name=l17 lab=vpre}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=holdd}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=vzero}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 800 -180 0 0 {name=N6 model=pmos_rvt l=20n nfin=240}
C {lab_pin.sym} 820 -150 0 0 {name=l21 lab=vzero}
C {lab_pin.sym} 780 -180 0 0 {name=l22 lab=holdb}
C {lab_pin.sym} 820 -210 0 0 {name=l23 lab=vpre}
C {lab_pin.sym} 820 -180 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1400 -300 0 0 {name=N7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 -330 0 0 {name=l25 lab=vpre}
C {lab_pin.sym} 1380 -300 0 0 {name=l26 lab=holdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 1420 -300 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 1400 -180 0 0 {name=N8 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 -150 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 1380 -180 0 0 {name=l30 lab=holdb}
C {lab_pin.sym} 1420 -210 0 0 {name=l31 lab=vpre}
C {lab_pin.sym} 1420 -180 0 0 {name=l32 lab=vdd}
C {asap7/res.sym} 0 100 0 0 {name=R1 value="\{3.8k*res_scale\}"}
C {lab_pin.sym} 0 70 0 0 {name=l33 lab=vctrl}
C {lab_pin.sym} 0 130 0 0 {name=l34 lab=vzero}
C {asap7/cap.sym} 400 100 0 0 {name=C1 value="\{9.4p*cap_scale\}"}
C {lab_pin.sym} 400 70 0 0 {name=l35 lab=vzero}
C {lab_pin.sym} 400 130 0 0 {name=l36 lab=vss}
C {asap7/cap.sym} 700 100 0 0 {name=C2 value="\{0.33p*cap_scale\}"}
C {lab_pin.sym} 700 70 0 0 {name=l37 lab=vctrl}
C {lab_pin.sym} 700 130 0 0 {name=l38 lab=vss}
C {asap7/cap.sym} 1100 100 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1100 70 0 0 {name=l39 lab=vzero}
C {lab_pin.sym} 1100 130 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 1250 100 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1250 70 0 0 {name=l41 lab=holdb}
C {lab_pin.sym} 1250 130 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 1400 100 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1400 70 0 0 {name=l43 lab=holdd}
C {lab_pin.sym} 1400 130 0 0 {name=l44 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=vpre}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
