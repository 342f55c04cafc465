v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {light load on clk_buf} 60 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {light load on clk_buf} 60 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=NP2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 430 0 0 {name=l9 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {taper of 3} 60 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=NN2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {taper of 3} 60 560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=NP3 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 830 0 0 {name=l17 sig_type=std_logic lab=stage3}
C {lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 770 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {taper of 3} 60 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=NN3 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=vss}
T {taper of 3} 60 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=NP4 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 1230 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1200 0 1 {name=l26 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 1170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {about 20 ps edges into the 40 fF spine} 60 1160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=NN4 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 1370 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1400 0 1 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 20 1430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {about 20 ps edges into the 40 fF spine} 60 1360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1600 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 0 1630 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1800 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l35 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 0 1830 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1760 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 2000 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l37 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 0 2030 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load estimate} 60 1960 0 0 0.2 0.2 {}
