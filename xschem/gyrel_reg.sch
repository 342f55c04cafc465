v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 60 0 {lab=vdd}
N 60 0 240 0 {lab=vdd}
N 240 0 600 0 {lab=vdd}
N 600 0 880 0 {lab=vdd}
N 880 0 1280 0 {lab=vdd}
N 1280 0 1320 0 {lab=vdd}
N -160 620 -140 620 {lab=vss}
N -140 620 40 620 {lab=vss}
N 40 620 420 620 {lab=vss}
N 420 620 1100 620 {lab=vss}
N 1100 620 1420 620 {lab=vss}
N 1420 620 1620 620 {lab=vss}
N 1620 620 1880 620 {lab=vss}
N 1880 620 2020 620 {lab=vss}
N 2020 620 2080 620 {lab=vss}
N 2080 620 2360 620 {lab=vss}
N 2360 620 2420 620 {lab=vss}
N 2420 620 2700 620 {lab=vss}
N 2700 620 2760 620 {lab=vss}
N -380 440 -140 440 {lab=ibias}
N -140 440 40 440 {lab=ibias}
N -140 440 -140 470 {lab=ibias}
N -140 530 -140 540 {lab=vss}
N -140 540 -140 620 {lab=vss}
N -140 500 -120 500 {lab=vss}
N -120 500 -120 540 {lab=vss}
N -140 540 -120 540 {lab=vss}
N 40 440 40 470 {lab=ibias}
N 40 440 100 440 {lab=ibias}
N 100 440 100 500 {lab=ibias}
N 80 500 100 500 {lab=ibias}
N 100 500 380 500 {lab=ibias}
N 40 530 40 540 {lab=vss}
N 40 540 40 620 {lab=vss}
N 20 500 40 500 {lab=vss}
N 20 500 20 540 {lab=vss}
N 20 540 40 540 {lab=vss}
N 420 530 420 540 {lab=vss}
N 420 540 420 620 {lab=vss}
N 420 500 440 500 {lab=vss}
N 440 500 440 540 {lab=vss}
N 420 540 440 540 {lab=vss}
N 60 0 60 60 {lab=vdd}
N 60 60 60 70 {lab=vdd}
N 60 100 80 100 {lab=vdd}
N 80 60 80 100 {lab=vdd}
N 60 60 80 60 {lab=vdd}
N 240 0 240 60 {lab=vdd}
N 240 60 240 70 {lab=vdd}
N 220 100 240 100 {lab=vdd}
N 220 60 220 100 {lab=vdd}
N 220 60 240 60 {lab=vdd}
N 600 0 600 60 {lab=vdd}
N 600 60 600 70 {lab=vdd}
N 600 100 620 100 {lab=vdd}
N 620 60 620 100 {lab=vdd}
N 600 60 620 60 {lab=vdd}
N 280 100 400 100 {lab=mirror}
N 400 100 560 100 {lab=mirror}
N 400 100 400 160 {lab=mirror}
N 400 160 440 160 {lab=mirror}
N 440 160 520 160 {lab=mirror}
N 520 160 600 160 {lab=mirror}
N 600 130 600 160 {lab=mirror}
N 600 160 600 330 {lab=mirror}
N 420 220 440 220 {lab=vss}
N -380 360 200 360 {lab=vctrl}
N 240 360 260 360 {lab=vss}
N 580 360 600 360 {lab=vss}
N 240 390 240 420 {lab=tail}
N 240 420 330 420 {lab=tail}
N 330 420 420 420 {lab=tail}
N 420 420 520 420 {lab=tail}
N 520 420 600 420 {lab=tail}
N 600 390 600 420 {lab=tail}
N 420 420 420 470 {lab=tail}
N 520 480 540 480 {lab=vss}
N 60 130 60 260 {lab=pass_gate}
N 60 260 140 260 {lab=pass_gate}
N 140 260 240 260 {lab=pass_gate}
N 240 130 240 260 {lab=pass_gate}
N 240 260 240 330 {lab=pass_gate}
N 240 260 880 260 {lab=pass_gate}
N 880 260 1000 260 {lab=pass_gate}
N 1000 260 1240 260 {lab=pass_gate}
N 1280 0 1280 220 {lab=vdd}
N 1280 220 1280 230 {lab=vdd}
N 1280 260 1300 260 {lab=vdd}
N 1300 220 1300 260 {lab=vdd}
N 1280 220 1300 220 {lab=vdd}
N 880 0 880 40 {lab=vdd}
N 880 100 880 130 {lab=gate_damp}
N 880 130 880 170 {lab=gate_damp}
N 880 230 880 260 {lab=pass_gate}
N 880 130 960 130 {lab=gate_damp}
N 960 130 1060 130 {lab=gate_damp}
N 1060 190 1080 190 {lab=vss}
N 1000 320 1020 320 {lab=vss}
N 1280 290 1280 300 {lab=vreg}
N 1280 300 1420 300 {lab=vreg}
N 1420 300 1620 300 {lab=vreg}
N 1620 300 2020 300 {lab=vreg}
N 2020 300 2360 300 {lab=vreg}
N 2360 300 2700 300 {lab=vreg}
N 2700 300 2960 300 {lab=vreg}
N 640 360 1100 360 {lab=feedback}
N 1100 360 1200 360 {lab=feedback}
N 1200 360 1420 360 {lab=feedback}
N 1420 360 1420 390 {lab=feedback}
N 1420 450 1420 620 {lab=vss}
N 1100 420 1100 620 {lab=vss}
N 1620 360 1620 620 {lab=vss}
N -580 940 -500 940 {lab=en}
N -500 940 -380 940 {lab=en}
N -380 780 -360 780 {lab=en}
N -380 1000 -360 1000 {lab=en}
N -380 780 -380 940 {lab=en}
N -380 940 -380 1000 {lab=en}
N -500 100 -500 940 {lab=en}
N -500 100 20 100 {lab=en}
N -320 700 -320 740 {lab=vdd}
N -320 740 -320 750 {lab=vdd}
N -360 700 -320 700 {lab=vdd}
N -320 780 -300 780 {lab=vdd}
N -300 740 -300 780 {lab=vdd}
N -320 740 -300 740 {lab=vdd}
N -320 1030 -320 1040 {lab=vss}
N -320 1040 -320 1100 {lab=vss}
N -320 1100 -240 1100 {lab=vss}
N -360 1100 -320 1100 {lab=vss}
N -320 1000 -300 1000 {lab=vss}
N -300 1000 -300 1040 {lab=vss}
N -320 1040 -300 1040 {lab=vss}
N -320 810 -320 940 {lab=en_bar}
N -320 940 -320 970 {lab=en_bar}
N -320 940 -280 940 {lab=en_bar}
N -280 940 -240 940 {lab=en_bar}
N -240 500 -240 940 {lab=en_bar}
N -240 500 -180 500 {lab=en_bar}
N -240 940 -240 980 {lab=en_bar}
N -240 1040 -240 1100 {lab=vss}
N 220 700 220 740 {lab=vdd}
N 220 740 220 750 {lab=vdd}
N 220 780 240 780 {lab=vdd}
N 240 740 240 780 {lab=vdd}
N 220 740 240 740 {lab=vdd}
N 220 880 240 880 {lab=vdd}
N 220 1030 220 1040 {lab=vss}
N 220 1040 220 1100 {lab=vss}
N 60 1030 60 1040 {lab=vss}
N 60 1040 60 1100 {lab=vss}
N 220 1000 240 1000 {lab=vss}
N 240 1000 240 1040 {lab=vss}
N 220 1040 240 1040 {lab=vss}
N 60 1000 80 1000 {lab=vss}
N 80 1000 80 1040 {lab=vss}
N 60 1040 80 1040 {lab=vss}
N 160 780 180 780 {lab=en_bar}
N 160 1000 180 1000 {lab=en_bar}
N 0 880 180 880 {lab=band2}
N -40 880 0 880 {lab=band2}
N 0 880 0 1000 {lab=band2}
N 0 1000 20 1000 {lab=band2}
N 220 810 220 830 {lab=bleed4_nor}
N 220 830 220 850 {lab=bleed4_nor}
N 220 830 290 830 {lab=bleed4_nor}
N 290 830 340 830 {lab=bleed4_nor}
N 340 890 360 890 {lab=vss}
N 220 910 220 940 {lab=bleed4_on}
N 220 940 220 970 {lab=bleed4_on}
N 60 940 60 970 {lab=bleed4_on}
N 60 940 220 940 {lab=bleed4_on}
N 220 940 400 940 {lab=bleed4_on}
N 400 940 440 940 {lab=bleed4_on}
N 400 1000 400 1100 {lab=vss}
N 820 700 820 740 {lab=vdd}
N 820 740 820 750 {lab=vdd}
N 820 780 840 780 {lab=vdd}
N 840 740 840 780 {lab=vdd}
N 820 740 840 740 {lab=vdd}
N 820 880 840 880 {lab=vdd}
N 820 1030 820 1040 {lab=vss}
N 820 1040 820 1100 {lab=vss}
N 660 1030 660 1040 {lab=vss}
N 660 1040 660 1100 {lab=vss}
N 820 1000 840 1000 {lab=vss}
N 840 1000 840 1040 {lab=vss}
N 820 1040 840 1040 {lab=vss}
N 660 1000 680 1000 {lab=vss}
N 680 1000 680 1040 {lab=vss}
N 660 1040 680 1040 {lab=vss}
N 760 780 780 780 {lab=en_bar}
N 760 1000 780 1000 {lab=en_bar}
N 600 880 780 880 {lab=band1}
N 560 880 600 880 {lab=band1}
N 600 880 600 1000 {lab=band1}
N 600 1000 620 1000 {lab=band1}
N 820 810 820 830 {lab=bleed2_nor}
N 820 830 820 850 {lab=bleed2_nor}
N 820 830 890 830 {lab=bleed2_nor}
N 890 830 940 830 {lab=bleed2_nor}
N 940 890 960 890 {lab=vss}
N 820 910 820 940 {lab=bleed2_on}
N 820 940 820 970 {lab=bleed2_on}
N 660 940 660 970 {lab=bleed2_on}
N 660 940 820 940 {lab=bleed2_on}
N 820 940 1000 940 {lab=bleed2_on}
N 1000 940 1040 940 {lab=bleed2_on}
N 1000 1000 1000 1100 {lab=vss}
N 1420 700 1420 740 {lab=vdd}
N 1420 740 1420 750 {lab=vdd}
N 1420 780 1440 780 {lab=vdd}
N 1440 740 1440 780 {lab=vdd}
N 1420 740 1440 740 {lab=vdd}
N 1420 880 1440 880 {lab=vdd}
N 1420 1030 1420 1040 {lab=vss}
N 1420 1040 1420 1100 {lab=vss}
N 1260 1030 1260 1040 {lab=vss}
N 1260 1040 1260 1100 {lab=vss}
N 1420 1000 1440 1000 {lab=vss}
N 1440 1000 1440 1040 {lab=vss}
N 1420 1040 1440 1040 {lab=vss}
N 1260 1000 1280 1000 {lab=vss}
N 1280 1000 1280 1040 {lab=vss}
N 1260 1040 1280 1040 {lab=vss}
N 1360 780 1380 780 {lab=en_bar}
N 1360 1000 1380 1000 {lab=en_bar}
N 1200 880 1380 880 {lab=band0}
N 1160 880 1200 880 {lab=band0}
N 1200 880 1200 1000 {lab=band0}
N 1200 1000 1220 1000 {lab=band0}
N 1420 810 1420 830 {lab=bleed1_nor}
N 1420 830 1420 850 {lab=bleed1_nor}
N 1420 830 1490 830 {lab=bleed1_nor}
N 1490 830 1540 830 {lab=bleed1_nor}
N 1540 890 1560 890 {lab=vss}
N 1420 910 1420 940 {lab=bleed1_on}
N 1420 940 1420 970 {lab=bleed1_on}
N 1260 940 1260 970 {lab=bleed1_on}
N 1260 940 1420 940 {lab=bleed1_on}
N 1420 940 1600 940 {lab=bleed1_on}
N 1600 940 1640 940 {lab=bleed1_on}
N 1600 1000 1600 1100 {lab=vss}
N -20 700 220 700 {lab=vdd}
N 220 700 820 700 {lab=vdd}
N 820 700 1420 700 {lab=vdd}
N -240 1100 60 1100 {lab=vss}
N 60 1100 220 1100 {lab=vss}
N 220 1100 400 1100 {lab=vss}
N 400 1100 660 1100 {lab=vss}
N 660 1100 820 1100 {lab=vss}
N 820 1100 1000 1100 {lab=vss}
N 1000 1100 1260 1100 {lab=vss}
N 1260 1100 1420 1100 {lab=vss}
N 1420 1100 1600 1100 {lab=vss}
N -380 1180 -340 1180 {lab=band2}
N -380 1220 -340 1220 {lab=band1}
N -380 1260 -340 1260 {lab=band0}
N -380 240 -340 240 {lab=ibleed}
N 1880 440 1880 470 {lab=ibleed}
N 1880 440 1940 440 {lab=ibleed}
N 1940 440 1940 500 {lab=ibleed}
N 1840 440 1880 440 {lab=ibleed}
N 1880 530 1880 540 {lab=vss}
N 1880 540 1880 620 {lab=vss}
N 1860 500 1880 500 {lab=vss}
N 1860 500 1860 540 {lab=vss}
N 1860 540 1880 540 {lab=vss}
N 2020 300 2020 370 {lab=vreg}
N 1960 400 1980 400 {lab=bleed4_on}
N 2020 400 2040 400 {lab=vss}
N 2020 430 2020 450 {lab=bleed4_sink}
N 2020 450 2020 470 {lab=bleed4_sink}
N 2020 450 2070 450 {lab=bleed4_sink}
N 2070 450 2080 450 {lab=bleed4_sink}
N 2080 510 2080 620 {lab=vss}
N 1920 500 1940 500 {lab=ibleed}
N 1940 500 1980 500 {lab=ibleed}
N 2020 530 2020 540 {lab=vss}
N 2020 540 2020 620 {lab=vss}
N 2020 500 2040 500 {lab=vss}
N 2040 500 2040 540 {lab=vss}
N 2020 540 2040 540 {lab=vss}
N 2360 300 2360 370 {lab=vreg}
N 2300 400 2320 400 {lab=bleed2_on}
N 2360 400 2380 400 {lab=vss}
N 2360 430 2360 450 {lab=bleed2_sink}
N 2360 450 2360 470 {lab=bleed2_sink}
N 2360 450 2410 450 {lab=bleed2_sink}
N 2410 450 2420 450 {lab=bleed2_sink}
N 2420 510 2420 620 {lab=vss}
N 2300 500 2320 500 {lab=ibleed}
N 2360 530 2360 540 {lab=vss}
N 2360 540 2360 620 {lab=vss}
N 2360 500 2380 500 {lab=vss}
N 2380 500 2380 540 {lab=vss}
N 2360 540 2380 540 {lab=vss}
N 2700 300 2700 370 {lab=vreg}
N 2640 400 2660 400 {lab=bleed1_on}
N 2700 400 2720 400 {lab=vss}
N 2700 430 2700 450 {lab=bleed1_sink}
N 2700 450 2700 470 {lab=bleed1_sink}
N 2700 450 2750 450 {lab=bleed1_sink}
N 2750 450 2760 450 {lab=bleed1_sink}
N 2760 510 2760 620 {lab=vss}
N 2640 500 2660 500 {lab=ibleed}
N 2700 530 2700 540 {lab=vss}
N 2700 540 2700 620 {lab=vss}
N 2700 500 2720 500 {lab=vss}
N 2720 500 2720 540 {lab=vss}
N 2700 540 2720 540 {lab=vss}
C {ipin.sym} -380 360 0 0 {name=p1 lab=vctrl}
C {opin.sym} 2960 300 0 0 {name=p2 lab=vreg}
C {ipin.sym} -380 440 0 0 {name=p3 lab=ibias}
C {ipin.sym} -380 240 0 0 {name=p4 lab=ibleed}
C {ipin.sym} -380 1180 0 0 {name=p5 lab=band2}
C {ipin.sym} -380 1220 0 0 {name=p6 lab=band1}
C {ipin.sym} -380 1260 0 0 {name=p7 lab=band0}
C {ipin.sym} -580 940 0 0 {name=p8 lab=en}
C {iopin.sym} -300 0 0 1 {name=p9 lab=vdd}
C {iopin.sym} -160 620 0 1 {name=p10 lab=vss}
C {asap7/nfet.sym} -160 500 0 0 {name=NNOFF model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 60 500 0 1 {name=NNBIAS model=nmos_rvt l=60n nfin=2}
C {asap7/nfet.sym} 400 500 0 0 {name=NNTAIL model=nmos_rvt l=60n nfin=48}
C {asap7/pfet.sym} 40 100 0 0 {name=NPOFF model=pmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 260 100 0 1 {name=NPOUT model=pmos_slvt l=20n nfin=32}
C {asap7/pfet.sym} 580 100 0 0 {name=NPMIR model=pmos_slvt l=20n nfin=32}
C {lab_wire.sym} 520 160 0 0 {name=l1 sig_type=std_logic lab=mirror}
C {asap7/cap.sym} 440 190 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 420 220 0 0 {name=l2 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 220 360 0 0 {name=NNCTRL model=nmos_slvt l=20n nfin=144}
C {lab_pin.sym} 260 360 0 1 {name=l3 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 620 360 0 1 {name=NNFB model=nmos_slvt l=20n nfin=144}
C {lab_pin.sym} 580 360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 330 420 0 0 {name=l5 sig_type=std_logic lab=tail}
C {asap7/cap.sym} 520 450 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 540 480 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 260 0 0 {name=l7 sig_type=std_logic lab=pass_gate}
C {asap7/pfet.sym} 1260 260 0 0 {name=NPPASS model=pmos_slvt l=20n nfin=720}
C {asap7/res.sym} 880 70 0 0 {name=RGATE value="\{5k*res_scale\}"}
C {lab_wire.sym} 960 130 0 0 {name=l8 sig_type=std_logic lab=gate_damp}
C {asap7/cap.sym} 880 200 0 0 {name=CGATE value="\{0.4p*cap_scale\}"}
C {asap7/cap.sym} 1060 160 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1080 190 0 1 {name=l9 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1000 290 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1020 320 0 1 {name=l10 sig_type=std_logic lab=vss}
C {asap7/res.sym} 1420 330 0 0 {name=RTOP value="\{10k*res_scale\}"}
C {asap7/res.sym} 1420 420 0 0 {name=RBOTTOM value="\{40k*res_scale\}"}
C {lab_wire.sym} 1200 360 0 0 {name=l11 sig_type=std_logic lab=feedback}
C {asap7/cap.sym} 1100 390 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {asap7/cap.sym} 1620 330 0 0 {name=CREG value="\{80p*cap_scale\}"}
C {asap7/pfet.sym} -340 780 0 0 {name=NPEN model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} -340 1000 0 0 {name=NNEN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -360 700 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 1100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} -280 940 0 0 {name=l14 sig_type=std_logic lab=en_bar}
C {asap7/cap.sym} -240 1010 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {asap7/pfet.sym} 200 780 0 0 {name=NPB4A model=pmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} 200 880 0 0 {name=NPB4B model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 200 1000 0 0 {name=NNB4A model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 40 1000 0 0 {name=NNB4B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 880 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 780 0 0 {name=l16 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 160 1000 0 0 {name=l17 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} -40 880 0 0 {name=l18 sig_type=std_logic lab=band2}
C {lab_wire.sym} 290 830 0 0 {name=l19 sig_type=std_logic lab=bleed4_nor}
C {asap7/cap.sym} 340 860 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 360 890 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 940 0 1 {name=l21 sig_type=std_logic lab=bleed4_on}
C {asap7/cap.sym} 400 970 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {asap7/pfet.sym} 800 780 0 0 {name=NPB2A model=pmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} 800 880 0 0 {name=NPB2B model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 800 1000 0 0 {name=NNB2A model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 640 1000 0 0 {name=NNB2B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 840 880 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l23 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 760 1000 0 0 {name=l24 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 560 880 0 0 {name=l25 sig_type=std_logic lab=band1}
C {lab_wire.sym} 890 830 0 0 {name=l26 sig_type=std_logic lab=bleed2_nor}
C {asap7/cap.sym} 940 860 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 890 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 940 0 1 {name=l28 sig_type=std_logic lab=bleed2_on}
C {asap7/cap.sym} 1000 970 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {asap7/pfet.sym} 1400 780 0 0 {name=NPB1A model=pmos_lvt l=20n nfin=3}
C {asap7/pfet.sym} 1400 880 0 0 {name=NPB1B model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 1400 1000 0 0 {name=NNB1A model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1240 1000 0 0 {name=NNB1B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 880 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 780 0 0 {name=l30 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1360 1000 0 0 {name=l31 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1160 880 0 0 {name=l32 sig_type=std_logic lab=band0}
C {lab_wire.sym} 1490 830 0 0 {name=l33 sig_type=std_logic lab=bleed1_nor}
C {asap7/cap.sym} 1540 860 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1560 890 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 940 0 1 {name=l35 sig_type=std_logic lab=bleed1_on}
C {asap7/cap.sym} 1600 970 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 1180 0 1 {name=l37 sig_type=std_logic lab=band2}
C {lab_pin.sym} -340 1220 0 1 {name=l38 sig_type=std_logic lab=band1}
C {lab_pin.sym} -340 1260 0 1 {name=l39 sig_type=std_logic lab=band0}
C {lab_pin.sym} -340 240 0 1 {name=l40 sig_type=std_logic lab=ibleed}
C {asap7/nfet.sym} 1900 500 0 1 {name=NNBLD model=nmos_rvt l=60n nfin=2}
C {lab_pin.sym} 1840 440 0 0 {name=l41 sig_type=std_logic lab=ibleed}
C {asap7/nfet.sym} 2000 400 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=16}
C {asap7/nfet.sym} 2000 500 0 0 {name=NNM4 model=nmos_rvt l=60n nfin=160}
C {lab_pin.sym} 1960 400 0 0 {name=l42 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 2040 400 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2070 450 0 0 {name=l44 sig_type=std_logic lab=bleed4_sink}
C {asap7/cap.sym} 2080 480 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {asap7/nfet.sym} 2340 400 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 2340 500 0 0 {name=NNM2 model=nmos_rvt l=60n nfin=80}
C {lab_pin.sym} 2300 400 0 0 {name=l45 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 2380 400 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2410 450 0 0 {name=l47 sig_type=std_logic lab=bleed2_sink}
C {asap7/cap.sym} 2420 480 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2300 500 0 0 {name=l48 sig_type=std_logic lab=ibleed}
C {asap7/nfet.sym} 2680 400 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 2680 500 0 0 {name=NNM1 model=nmos_rvt l=60n nfin=40}
C {lab_pin.sym} 2640 400 0 0 {name=l49 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 2720 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2750 450 0 0 {name=l51 sig_type=std_logic lab=bleed1_sink}
C {asap7/cap.sym} 2760 480 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2640 500 0 0 {name=l52 sig_type=std_logic lab=ibleed}
T {shorts the tail
bias while
disabled} -110 540 0 0 0.2 0.2 {}
T {5 uA diode, holds the
port near 0.41 V} 110 520 0 0 0.2 0.2 {}
T {120 uA tail from a
1:24 mirror} 460 510 0 0 0.2 0.2 {}
T {holds the pass device
off while disabled} -200 30 0 0 0.2 0.2 {}
T {matches the diode,
slvt like it} 230 150 0 1 0.2 0.2 {}
T {wide slvt, so the mirror node sits
near the pass gate at the lock
points and the offset from finite
gain stays small} 650 110 0 0 0.2 0.2 {}
T {wire load estimate} 460 200 0 0 0.2 0.2 {}
T {matches the
feedback side} 190 390 0 1 0.2 0.2 {}
T {slvt and wide, so the
tail stays near 0.1 V at
vctrl 0.25 V} 670 390 0 0 0.2 0.2 {}
T {wire load estimate} 540 460 0 0 0.2 0.2 {}
T {3.2 mA into vreg 0.56 V
from vdd 0.70 V} 1320 150 0 0 0.2 0.2 {}
T {cuts the amplifier gain above 80
MHz, which holds the crossover under
the pass-gate pole at high current} 910 10 0 0 0.2 0.2 {}
T {keeps the full gain and no
offset at DC, 2 ns with RGATE} 900 210 0 0 0.2 0.2 {}
T {wire load estimate} 1080 170 0 0 0.2 0.2 {}
T {wire load estimate} 1020 300 0 0 0.2 0.2 {}
T {with RBOTTOM sets vreg =
1.25 vctrl} 1440 340 0 0 0.2 0.2 {}
T {10 uA at vreg 0.5 V} 1440 430 0 0 0.2 0.2 {}
T {wire load estimate} 1120 400 0 0 0.2 0.2 {}
T {dominant pole, carries
the rejection above
the loop bandwidth} 1640 340 0 0 0.2 0.2 {}
T {static,
minimum} -390 730 0 1 0.2 0.2 {}
T {static,
minimum} -390 1030 0 1 0.2 0.2 {}
T {wire load estimate} -220 1020 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 250 790 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 170 900 0 1 0.2 0.2 {}
T {static,
minimum} 250 1010 0 0 0.2 0.2 {}
T {static,
minimum} -10 1010 0 1 0.2 0.2 {}
T {wire load estimate} 360 870 0 0 0.2 0.2 {}
T {wire load estimate} 420 980 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 850 790 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 770 900 0 1 0.2 0.2 {}
T {static,
minimum} 850 1010 0 0 0.2 0.2 {}
T {static,
minimum} 590 1010 0 1 0.2 0.2 {}
T {wire load estimate} 960 870 0 0 0.2 0.2 {}
T {wire load estimate} 1020 980 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 1450 790 0 0 0.2 0.2 {}
T {nor pull-up,
two in series} 1370 900 0 1 0.2 0.2 {}
T {static,
minimum} 1450 1010 0 0 0.2 0.2 {}
T {static,
minimum} 1190 1010 0 1 0.2 0.2 {}
T {wire load estimate} 1560 870 0 0 0.2 0.2 {}
T {wire load estimate} 1620 980 0 0 0.2 0.2 {}
T {5 uA diode, same
as the tail bias} 1850 510 0 1 0.2 0.2 {}
T {switch, a few mV
drop at its
current} 2080 380 0 0 0.2 0.2 {}
T {400 uA while band2 is
low, evens the pass
current over the bands} 2110 520 0 0 0.2 0.2 {}
T {wire load estimate} 2100 490 0 0 0.2 0.2 {}
T {switch, a few mV
drop at its
current} 2420 380 0 0 0.2 0.2 {}
T {200 uA while band1 is
low, evens the pass
current over the bands} 2450 520 0 0 0.2 0.2 {}
T {wire load estimate} 2440 490 0 0 0.2 0.2 {}
T {switch, a few mV
drop at its
current} 2760 380 0 0 0.2 0.2 {}
T {100 uA while band0 is
low, evens the pass
current over the bands} 2790 520 0 0 0.2 0.2 {}
T {wire load estimate} 2780 490 0 0 0.2 0.2 {}
