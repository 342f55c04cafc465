v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold drivers} -40 -220 0 0 0.2 0.2 {}
T {first inverter drives the pfet gates} -40 -170 0 0 0.2 0.2 {}
T {edges need not be fast} -40 150 0 0 0.2 0.2 {}
T {second inverter drives the nfet gates} 200 -170 0 0 0.2 0.2 {}
T {same as N2} 200 150 0 0 0.2 0.2 {}
T {preset switches} 400 -440 0 0 0.2 0.2 {}
T {matches N7} 510 -330 0 0 0.2 0.2 {}
T {8 fins, only C2 hangs here
because R ties vctrl to the C1 node} 510 -90 0 0 0.2 0.2 {}
T {240 fins with N6 give 65 to 91 Ohm
at ss 125 C, rvt for leakage} 510 60 0 0 0.2 0.2 {}
T {carries the high preset} 510 290 0 0 0.2 0.2 {}
T {filter} 700 -440 0 0 0.2 0.2 {}
T {zero near fc/3.6: the tail R C1 of an
acquisition ends within 250 ns at ss} 760 20 0 0 0.2 0.2 {}
T {ripple pole near 8 fc} 980 260 0 0 0.2 0.2 {}
T {wire load} 620 260 0 0 0.2 0.2 {}
T {wire load} 260 420 0 0 0.2 0.2 {}
T {wire load} 380 40 0 0 0.2 0.2 {}
N -20 -60 -20 0 {lab=hold}
N -20 0 -20 60 {lab=hold}
N 20 -30 20 0 {lab=holdb}
N 20 0 20 30 {lab=holdb}
N 20 -90 20 -110 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 220 -60 220 0 {lab=holdb}
N 220 0 220 60 {lab=holdb}
N 260 -30 260 0 {lab=holdd}
N 260 0 260 30 {lab=holdd}
N 260 -90 260 -110 {lab=vdd}
N 260 90 260 110 {lab=vss}
N 260 -60 280 -60 {lab=vdd}
N 260 60 280 60 {lab=vss}
N -120 0 -20 0 {lab=hold}
N 460 -260 460 -240 {lab=vdd}
N 460 -100 460 -120 {lab=vss}
N 460 100 460 120 {lab=vss}
N 460 260 460 240 {lab=vdd}
N -120 -380 430 -380 {lab=vpre}
N 430 -380 430 -260 {lab=vpre}
N 430 -260 430 -180 {lab=vpre}
N 430 -180 430 -100 {lab=vpre}
N 430 -100 430 100 {lab=vpre}
N 430 100 430 180 {lab=vpre}
N 430 180 430 260 {lab=vpre}
N 490 -260 490 -180 {lab=vctrl}
N 490 -180 490 -100 {lab=vctrl}
N 490 100 490 180 {lab=vzero}
N 490 180 490 260 {lab=vzero}
N 460 -60 460 0 {lab=holdd}
N 460 0 460 60 {lab=holdd}
N 20 0 100 0 {lab=holdb}
N 100 0 220 0 {lab=holdb}
N 100 0 100 -340 {lab=holdb}
N 460 -340 460 -300 {lab=holdb}
N 100 0 100 380 {lab=holdb}
N 460 380 460 300 {lab=holdb}
N 490 -180 740 -180 {lab=vctrl}
N 740 -180 740 -30 {lab=vctrl}
N 740 -180 960 -180 {lab=vctrl}
N 960 -180 1040 -180 {lab=vctrl}
N 960 -180 960 210 {lab=vctrl}
N 600 180 600 210 {lab=vzero}
N 600 270 600 320 {lab=vss}
N 960 320 960 270 {lab=vss}
N 740 270 740 320 {lab=vss}
N 960 320 1000 320 {lab=vss}
N 240 440 240 460 {lab=vss}
N 360 60 360 80 {lab=vss}
N 260 0 320 0 {lab=holdd}
N 100 -340 300 -340 {lab=holdb}
N 300 -340 460 -340 {lab=holdb}
N 100 380 240 380 {lab=holdb}
N 240 380 460 380 {lab=holdb}
N 600 180 740 180 {lab=vzero}
N 740 30 740 180 {lab=vzero}
N 740 180 740 210 {lab=vzero}
N 600 320 740 320 {lab=vss}
N 740 320 960 320 {lab=vss}
N 320 0 360 0 {lab=holdd}
N 360 0 460 0 {lab=holdd}
N 490 180 540 180 {lab=vzero}
N 540 180 600 180 {lab=vzero}
C {iopin.sym} 1040 -180 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -120 -380 0 0 {name=p2 lab=vpre}
C {ipin.sym} -120 0 0 0 {name=p3 lab=hold}
C {iopin.sym} -120 -460 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 500 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 40 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 60 0 1 {name=l4 lab=vss}
C {asap7/pfet.sym} 240 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 240 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 -110 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 260 110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 60 0 1 {name=l8 lab=vss}
C {asap7/pfet.sym} 460 -280 3 1 {name=N8 model=pmos_rvt l=20n nfin=8}
C {asap7/nfet.sym} 460 -80 3 0 {name=N7 model=nmos_rvt l=20n nfin=8}
C {asap7/nfet.sym} 460 80 3 1 {name=N5 model=nmos_rvt l=20n nfin=240}
C {asap7/pfet.sym} 460 280 3 0 {name=N6 model=pmos_rvt l=20n nfin=240}
C {lab_pin.sym} 460 -240 3 0 {name=l9 lab=vdd}
C {lab_pin.sym} 460 -120 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 120 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 460 240 1 0 {name=l12 lab=vdd}
C {lab_wire.sym} 320 0 0 0 {name=l13 lab=holdd}
C {lab_wire.sym} 300 -340 0 0 {name=l14 lab=holdb}
C {asap7/res.sym} 740 0 0 0 {name=R1 value=\{3.8k*res_scale\}}
C {asap7/cap.sym} 740 240 0 0 {name=C1 value=\{9.4p*cap_scale\}}
C {asap7/cap.sym} 960 240 0 0 {name=C2 value=\{0.33p*cap_scale\}}
C {lab_wire.sym} 540 180 0 0 {name=l15 lab=vzero}
C {asap7/cap.sym} 600 240 0 0 {name=C3 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1000 320 0 1 {name=l16 lab=vss}
C {asap7/cap.sym} 240 410 0 0 {name=C4 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 240 460 3 0 {name=l17 lab=vss}
C {asap7/cap.sym} 360 30 0 0 {name=C5 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 360 80 3 0 {name=l18 lab=vss}
