v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {light load on clk_buf} -20 -160 0 0 0.2 0.2 {}
T {light load on clk_buf} -20 140 0 0 0.2 0.2 {}
T {wire load estimate} 120 40 0 0 0.2 0.2 {}
T {taper of 3} 260 -160 0 0 0.2 0.2 {}
T {taper of 3} 260 140 0 0 0.2 0.2 {}
T {wire load estimate} 400 40 0 0 0.2 0.2 {}
T {taper of 3} 540 -160 0 0 0.2 0.2 {}
T {taper of 3} 540 140 0 0 0.2 0.2 {}
T {wire load estimate} 680 40 0 0 0.2 0.2 {}
T {about 20 ps edges into the 40 fF spine} 820 -160 0 0 0.2 0.2 {}
T {about 20 ps edges into the 40 fF spine} 820 140 0 0 0.2 0.2 {}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N 20 -30 20 0 {lab=stage1}
N 20 0 20 30 {lab=stage1}
N -100 0 -20 0 {lab=in}
N 20 -90 20 -120 {lab=vdd}
N 20 90 20 120 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 100 60 100 120 {lab=vss}
N 260 -60 260 0 {lab=stage1}
N 260 0 260 60 {lab=stage1}
N 300 -30 300 0 {lab=stage2}
N 300 0 300 30 {lab=stage2}
N 300 -90 300 -120 {lab=vdd}
N 300 90 300 120 {lab=vss}
N 300 -60 320 -60 {lab=vdd}
N 300 60 320 60 {lab=vss}
N 380 60 380 120 {lab=vss}
N 540 -60 540 0 {lab=stage2}
N 540 0 540 60 {lab=stage2}
N 580 -30 580 0 {lab=stage3}
N 580 0 580 30 {lab=stage3}
N 580 -90 580 -120 {lab=vdd}
N 580 90 580 120 {lab=vss}
N 580 -60 600 -60 {lab=vdd}
N 580 60 600 60 {lab=vss}
N 660 60 660 120 {lab=vss}
N 820 -60 820 0 {lab=stage3}
N 820 0 820 60 {lab=stage3}
N 860 -30 860 0 {lab=out}
N 860 0 860 30 {lab=out}
N 860 -90 860 -120 {lab=vdd}
N 860 90 860 120 {lab=vss}
N 860 -60 880 -60 {lab=vdd}
N 860 60 880 60 {lab=vss}
N 860 0 940 0 {lab=out}
N 100 0 260 0 {lab=stage1}
N 380 0 540 0 {lab=stage2}
N 660 0 820 0 {lab=stage3}
N -100 120 20 120 {lab=vss}
N 20 0 60 0 {lab=stage1}
N 60 0 100 0 {lab=stage1}
N 300 0 340 0 {lab=stage2}
N 340 0 380 0 {lab=stage2}
N 580 0 620 0 {lab=stage3}
N 620 0 660 0 {lab=stage3}
N -100 -120 20 -120 {lab=vdd}
N 20 -120 300 -120 {lab=vdd}
N 300 -120 580 -120 {lab=vdd}
N 580 -120 860 -120 {lab=vdd}
N 20 120 100 120 {lab=vss}
N 100 120 300 120 {lab=vss}
N 660 120 860 120 {lab=vss}
N 300 120 380 120 {lab=vss}
N 380 120 580 120 {lab=vss}
N 580 120 660 120 {lab=vss}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {opin.sym} 940 0 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -100 120 0 1 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 0 60 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
C {asap7/cap.sym} 100 30 0 0 {name=CW1 value=\{0.15f*wire_scale\}}
C {lab_wire.sym} 60 0 0 0 {name=l3 lab=stage1}
C {asap7/pfet.sym} 280 -60 0 0 {name=NP2 model=pmos_lvt l=20n nfin=6}
C {asap7/nfet.sym} 280 60 0 0 {name=NN2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 -60 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l5 lab=vss}
C {asap7/cap.sym} 380 30 0 0 {name=CW2 value=\{0.15f*wire_scale\}}
C {lab_wire.sym} 340 0 0 0 {name=l6 lab=stage2}
C {asap7/pfet.sym} 560 -60 0 0 {name=NP3 model=pmos_lvt l=20n nfin=18}
C {asap7/nfet.sym} 560 60 0 0 {name=NN3 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 600 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 60 0 1 {name=l8 lab=vss}
C {asap7/cap.sym} 660 30 0 0 {name=CW3 value=\{0.15f*wire_scale\}}
C {lab_wire.sym} 620 0 0 0 {name=l9 lab=stage3}
C {asap7/pfet.sym} 840 -60 0 0 {name=NP4 model=pmos_lvt l=20n nfin=48}
C {asap7/nfet.sym} 840 60 0 0 {name=NN4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 880 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 880 60 0 1 {name=l11 lab=vss}
