v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire load on every internal net} 0 460 0 0 0.2 0.2 {}
T {TSPC divide-by-2, qb fed back to the input} 0 -200 0 0 0.3 0.3 {}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 40 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pullup}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 400 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=pullup}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 760 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 1120 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 1480 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=stack_b}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 1840 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=stack_b}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 40 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 400 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=stack_q}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=vss}
T {TSPC stage, 2 fins still divide 22 GHz at ss} 760 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=stack_q}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=b}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vss}
T {drives the 16 clock gates of the counter} 1120 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 220 0 0 {name=N10P model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1100 250 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1100 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l40 lab=vdd}
T {drives the 16 clock gates of the counter} 1480 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 220 0 0 {name=N10N model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1460 190 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1460 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1460 220 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 0 540 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 510 0 0 {name=l45 lab=a}
C {lab_pin.sym} 0 570 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 160 540 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 510 0 0 {name=l47 lab=b}
C {lab_pin.sym} 160 570 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 320 540 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 510 0 0 {name=l49 lab=pullup}
C {lab_pin.sym} 320 570 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 480 540 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 510 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 480 570 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 640 540 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 510 0 0 {name=l53 lab=stack_b}
C {lab_pin.sym} 640 570 0 0 {name=l54 lab=vss}
C {asap7/cap.sym} 800 540 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 510 0 0 {name=l55 lab=stack_q}
C {lab_pin.sym} 800 570 0 0 {name=l56 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {opin.sym} -300 30 0 0 {name=p2 lab=q}
C {iopin.sym} -300 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 90 0 0 {name=p4 lab=vss}
