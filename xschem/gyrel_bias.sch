v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -140 -160 0 0 0.2 0.2 {}
T {drives three small gates} -140 -130 0 0 0.2 0.2 {}
T {minimum size} -40 110 0 0 0.2 0.2 {}
T {wire load} 140 -80 0 0 0.2 0.2 {}
T {amplifier tail} 240 -400 0 0 0.2 0.2 {}
T {tail supply switch} 240 -300 0 0 0.2 0.2 {}
T {tail current from vdd, so the
reference has no zero-current state} 320 20 0 0 0.2 0.2 {}
T {tail diode} 300 220 0 0 0.2 0.2 {}
T {holds the tail off
while en is low} 120 220 0 0 0.2 0.2 {}
T {wire load} 400 -140 0 0 0.2 0.2 {}
T {reference pfet, its drain at vdd/2
sits near the port voltage} 400 -300 0 0 0.2 0.2 {}
T {70k gives 5 uA at vdd/2,
same kind as the filter resistor} 560 60 0 1 0.2 0.2 {}
T {wire load} 500 -50 0 1 0.2 0.2 {}
T {amplifier} 780 -400 0 0 0.2 0.2 {}
T {vx goes on the diode side
for negative feedback} 680 60 0 0 0.2 0.2 {}
T {l=40n pair for lower offset} 1000 70 0 0 0.2 0.2 {}
T {mirror load} 780 -300 0 0 0.2 0.2 {}
T {matches N10} 940 -300 0 0 0.2 0.2 {}
T {about 5 uA at tt, slews the
mirror gate in about 20 ns} 920 220 0 0 0.2 0.2 {}
T {wire load} 420 170 0 0 0.2 0.2 {}
T {wire load} 1000 150 0 0 0.2 0.2 {}
T {wire load} 760 -130 0 1 0.2 0.2 {}
T {vdd fraction for V/R} 1240 -200 0 0 0.2 0.2 {}
T {vdd/2, so the bias currents follow vdd} 1300 -100 0 0 0.2 0.2 {}
T {400k keeps the divider under 1 uA} 1300 0 0 0 0.2 0.2 {}
T {footer, its drop is
under 0.1 % of vdd} 1300 110 0 0 0.2 0.2 {}
T {wire load} 1120 10 0 0 0.2 0.2 {}
T {wire load} 1480 80 0 0 0.2 0.2 {}
T {dominant pole, and it ties the
mirror gate to vdd at high frequency} 1500 -460 0 0 0.2 0.2 {}
T {pulls the mirror gate
to vdd while en is low} 1720 -460 0 0 0.2 0.2 {}
T {wire load} 1600 -210 0 0 0.2 0.2 {}
T {1:1 with N13} 1980 -310 0 0 0.2 0.2 {}
T {1:1 with N13} 2120 -310 0 0 0.2 0.2 {}
T {1:1 with N13} 2260 -310 0 0 0.2 0.2 {}
T {preset decode} 60 380 0 0 0.2 0.2 {}
T {act_n = hold nand en} 120 550 0 0 0.2 0.2 {}
T {minimum size logic} 280 550 0 0 0.2 0.2 {}
T {8 fins, it also sinks the
ladder select's 35 uA} 150 740 0 0 0.2 0.2 {}
T {minimum size logic} 120 870 0 0 0.2 0.2 {}
T {wire load} 240 850 0 0 0.2 0.2 {}
T {act, minimum size} 500 560 0 0 0.2 0.2 {}
T {minimum size logic} 500 810 0 0 0.2 0.2 {}
T {wire load} 340 770 0 0 0.2 0.2 {}
T {upper leg B is off
only for code 00} 760 550 0 0 0.2 0.2 {}
T {minimum size logic} 1000 550 0 0 0.2 0.2 {}
T {minimum size logic} 1000 650 0 0 0.2 0.2 {}
T {minimum size logic} 760 770 0 0 0.2 0.2 {}
T {minimum size logic} 760 870 0 0 0.2 0.2 {}
T {minimum size logic} 1000 870 0 0 0.2 0.2 {}
T {wire load} 580 770 0 0 0.2 0.2 {}
T {wire load} 1140 630 0 0 0.2 0.2 {}
T {wire load} 1140 850 0 0 0.2 0.2 {}
T {lower leg B is on
unless presel1} 760 1110 0 0 0.2 0.2 {}
T {minimum size logic} 780 1210 0 0 0.2 0.2 {}
T {minimum size logic} 760 1330 0 0 0.2 0.2 {}
T {minimum size logic} 1000 1330 0 0 0.2 0.2 {}
T {wire load} 960 1190 0 0 0.2 0.2 {}
T {preset legs} 1260 380 0 0 0.2 0.2 {}
T {switch about 110 Ohm at tt} 1320 490 0 0 0.2 0.2 {}
T {2879, on for presel 1,
sets the middle preset at 45.36 % of vdd} 1340 720 0 0 0.2 0.2 {}
T {1155, on for presel 0 and 1,
sets the low preset at 38.57 % of vdd} 1340 1200 0 0 0.2 0.2 {}
T {switch about 116 Ohm at tt} 1320 1340 0 0 0.2 0.2 {}
T {rail switches get full gate drive,
4 to 9 % of each leg. The switches do
not follow res_scale, so their fins are
15 % over the first cut to keep each
preset within 1 mV at ss and ff} 1640 490 0 0 0.2 0.2 {}
T {902, on for presel 0 and 1.
Every leg value allows for its switch} 1660 720 0 0 0.2 0.2 {}
T {1095, the leg that the others scale from} 1660 1200 0 0 0.2 0.2 {}
T {rvt keeps the off leakage
low at 125 C} 1640 1340 0 0 0.2 0.2 {}
T {wire load} 1480 640 0 0 0.2 0.2 {}
T {wire load} 1800 640 0 0 0.2 0.2 {}
T {wire load} 1480 1290 0 0 0.2 0.2 {}
T {wire load} 1800 1290 0 0 0.2 0.2 {}
T {wire load} 1200 770 0 0 0.2 0.2 {}
T {wire load} 1120 1330 0 0 0.2 0.2 {}
N -160 0 -20 0 {lab=en}
N -20 -60 -20 0 {lab=en}
N -20 0 -20 60 {lab=en}
N 20 -30 20 0 {lab=enb}
N 20 0 20 30 {lab=enb}
N 20 -90 20 -320 {lab=vdd}
N 20 90 20 320 {lab=vss}
N 20 -60 40 -60 {lab=vdd}
N 20 60 40 60 {lab=vss}
N 20 0 60 0 {lab=enb}
N 120 -60 120 -40 {lab=vss}
N 60 -220 260 -220 {lab=enb}
N 60 0 60 170 {lab=enb}
N 60 170 160 170 {lab=enb}
N 300 -250 300 -320 {lab=vdd}
N 300 -220 320 -220 {lab=vdd}
N 260 170 260 100 {lab=tbias}
N 260 100 300 100 {lab=tbias}
N 200 140 200 100 {lab=tbias}
N 200 100 260 100 {lab=tbias}
N 300 200 300 320 {lab=vss}
N 200 200 200 320 {lab=vss}
N 300 170 320 170 {lab=vss}
N 200 170 220 170 {lab=vss}
N 380 -120 380 -100 {lab=vss}
N 540 -220 520 -220 {lab=pgate}
N 580 -250 580 -320 {lab=vdd}
N 580 -220 600 -220 {lab=vdd}
N 580 -40 580 -30 {lab=vx}
N 580 30 580 50 {lab=vss}
N 580 -90 520 -90 {lab=vx}
N 520 -30 520 -10 {lab=vss}
N 840 -40 860 -40 {lab=vss}
N 960 -40 940 -40 {lab=vss}
N 840 -10 840 10 {lab=tail}
N 900 10 960 10 {lab=tail}
N 960 10 960 -10 {lab=tail}
N 860 100 860 170 {lab=tbias}
N 400 100 400 130 {lab=tbias}
N 400 190 400 210 {lab=vss}
N 900 200 900 320 {lab=vss}
N 900 170 920 170 {lab=vss}
N 900 110 980 110 {lab=tail}
N 980 170 980 190 {lab=vss}
N 840 -250 840 -320 {lab=vdd}
N 960 -250 960 -320 {lab=vdd}
N 840 -220 820 -220 {lab=vdd}
N 960 -220 980 -220 {lab=vdd}
N 880 -220 900 -220 {lab=amp1}
N 900 -220 920 -220 {lab=amp1}
N 900 -220 900 -150 {lab=amp1}
N 840 -150 840 -70 {lab=amp1}
N 840 -170 780 -170 {lab=amp1}
N 780 -110 780 -90 {lab=vss}
N 960 -190 960 -150 {lab=pgate}
N 960 -150 960 -70 {lab=pgate}
N 1280 -100 1280 -120 {lab=vdd}
N 1100 -40 1100 -30 {lab=vref}
N 1100 30 1100 50 {lab=vss}
N 1460 100 1460 120 {lab=vss}
N 1240 80 1220 80 {lab=en}
N 1280 110 1280 320 {lab=vss}
N 1280 80 1300 80 {lab=vss}
N 1480 -150 1480 -280 {lab=pgate}
N 1560 -370 1560 -390 {lab=vdd}
N 1560 -310 1560 -280 {lab=pgate}
N 1740 -390 1740 -410 {lab=vdd}
N 1740 -330 1740 -280 {lab=pgate}
N 1700 -360 1680 -360 {lab=en}
N 1740 -360 1760 -360 {lab=vdd}
N 1580 -280 1580 -250 {lab=pgate}
N 1580 -190 1580 -170 {lab=vss}
N 1980 -220 1980 -280 {lab=pgate}
N 2020 -250 2040 -250 {lab=vdd}
N 2020 -220 2040 -220 {lab=vdd}
N 2020 -190 2020 -100 {lab=ibias_amp}
N 2020 -100 2440 -100 {lab=ibias_amp}
N 2120 -220 2120 -280 {lab=pgate}
N 2160 -250 2180 -250 {lab=vdd}
N 2160 -220 2180 -220 {lab=vdd}
N 2160 -190 2160 -130 {lab=ibias_reg}
N 2160 -130 2440 -130 {lab=ibias_reg}
N 2260 -220 2260 -280 {lab=pgate}
N 2300 -250 2320 -250 {lab=vdd}
N 2300 -220 2320 -220 {lab=vdd}
N 2300 -190 2300 -160 {lab=ibleed}
N 2300 -160 2440 -160 {lab=ibleed}
N 120 510 120 440 {lab=vdd}
N 120 540 140 540 {lab=vdd}
N 280 510 280 440 {lab=vdd}
N 280 540 300 540 {lab=vdd}
N 120 760 140 760 {lab=vss}
N 120 860 140 860 {lab=vss}
N 120 570 120 700 {lab=act_n}
N 120 700 280 700 {lab=act_n}
N 280 700 280 570 {lab=act_n}
N 120 790 120 810 {lab=nand_m}
N 120 810 120 830 {lab=nand_m}
N 220 870 220 890 {lab=vss}
N 120 890 120 920 {lab=vss}
N 80 540 80 650 {lab=hold}
N 80 650 80 760 {lab=hold}
N -160 650 80 650 {lab=hold}
N 240 540 220 540 {lab=en}
N 80 860 60 860 {lab=en}
N 460 600 460 700 {lab=act_n}
N 460 700 460 800 {lab=act_n}
N 500 630 500 700 {lab=act}
N 500 700 500 770 {lab=act}
N 500 570 500 440 {lab=vdd}
N 500 830 500 920 {lab=vss}
N 500 600 520 600 {lab=vdd}
N 500 800 520 800 {lab=vss}
N 320 700 320 730 {lab=act_n}
N 320 790 320 810 {lab=vss}
N 720 540 720 700 {lab=act}
N 720 700 720 760 {lab=act}
N 560 700 560 730 {lab=act}
N 560 790 560 810 {lab=vss}
N 760 510 760 440 {lab=vdd}
N 1000 510 1000 440 {lab=vdd}
N 760 540 780 540 {lab=vdd}
N 1000 540 1020 540 {lab=vdd}
N 1000 640 1020 640 {lab=vdd}
N 760 760 780 760 {lab=vss}
N 760 860 780 860 {lab=vss}
N 1000 860 1020 860 {lab=vss}
N 1000 570 1000 590 {lab=oai_p}
N 1000 590 1000 610 {lab=oai_p}
N 1120 650 1120 670 {lab=vss}
N 760 570 760 700 {lab=tb_gate}
N 760 700 1000 700 {lab=tb_gate}
N 1000 700 1000 670 {lab=tb_gate}
N 760 700 760 730 {lab=tb_gate}
N 760 790 760 810 {lab=oai_n}
N 760 810 760 830 {lab=oai_n}
N 1000 810 1000 830 {lab=oai_n}
N 1000 810 1120 810 {lab=oai_n}
N 1120 870 1120 890 {lab=vss}
N 760 890 760 920 {lab=vss}
N 1000 890 1000 920 {lab=vss}
N 960 540 940 540 {lab=presel1}
N 960 640 940 640 {lab=presel0}
N 720 860 700 860 {lab=presel1}
N 960 860 940 860 {lab=presel0}
N 760 1070 760 1000 {lab=vdd}
N 760 1100 780 1100 {lab=vdd}
N 760 1200 740 1200 {lab=vdd}
N 760 1320 780 1320 {lab=vss}
N 1000 1320 1020 1320 {lab=vss}
N 940 1210 940 1230 {lab=vss}
N 760 1230 760 1260 {lab=bb_gate}
N 760 1260 760 1290 {lab=bb_gate}
N 760 1260 1000 1260 {lab=bb_gate}
N 1000 1260 1000 1290 {lab=bb_gate}
N 760 1350 760 1420 {lab=vss}
N 1000 1350 1000 1420 {lab=vss}
N 720 1100 680 1100 {lab=act_n}
N 680 1320 720 1320 {lab=act_n}
N 680 1200 660 1200 {lab=act_n}
N 800 1200 820 1200 {lab=presel1}
N 960 1320 940 1320 {lab=presel1}
N 1320 510 1320 440 {lab=vdd}
N 1320 540 1340 540 {lab=vdd}
N 1640 510 1640 440 {lab=vdd}
N 1640 540 1660 540 {lab=vdd}
N 1320 1350 1320 1420 {lab=vss}
N 1320 1320 1340 1320 {lab=vss}
N 1640 1350 1640 1420 {lab=vss}
N 1640 1320 1660 1320 {lab=vss}
N 1460 660 1460 680 {lab=vss}
N 1780 660 1780 680 {lab=vss}
N 1460 1310 1460 1330 {lab=vss}
N 1780 1310 1780 1330 {lab=vss}
N 1320 730 1320 960 {lab=vpre}
N 1640 730 1640 960 {lab=vpre}
N 1320 960 1320 1150 {lab=vpre}
N 1640 960 1640 1150 {lab=vpre}
N 1260 700 1260 540 {lab=tb_gate}
N 1260 540 1280 540 {lab=tb_gate}
N 1180 700 1180 730 {lab=tb_gate}
N 1180 790 1180 810 {lab=vss}
N 1260 1260 1260 1320 {lab=bb_gate}
N 1260 1320 1280 1320 {lab=bb_gate}
N 1100 1260 1100 1290 {lab=bb_gate}
N 1100 1350 1100 1370 {lab=vss}
N 1600 540 1580 540 {lab=act_n}
N 1600 1320 1580 1320 {lab=act}
N 620 1000 760 1000 {lab=vdd}
N 60 -120 100 -120 {lab=enb}
N 100 -120 120 -120 {lab=enb}
N 60 0 60 -120 {lab=enb}
N 60 -120 60 -220 {lab=enb}
N 300 -190 300 -180 {lab=tsup}
N 300 -180 300 -70 {lab=tsup}
N 300 -10 300 100 {lab=tbias}
N 300 100 300 140 {lab=tbias}
N 300 -180 340 -180 {lab=tsup}
N 340 -180 380 -180 {lab=tsup}
N 580 -190 580 -90 {lab=vx}
N 580 -90 580 -40 {lab=vx}
N 580 -40 740 -40 {lab=vx}
N 740 -40 800 -40 {lab=vx}
N 840 10 880 10 {lab=tail}
N 880 10 900 10 {lab=tail}
N 900 10 900 110 {lab=tail}
N 900 110 900 140 {lab=tail}
N 460 100 860 100 {lab=tbias}
N 900 -150 870 -150 {lab=amp1}
N 870 -150 840 -150 {lab=amp1}
N 840 -190 840 -170 {lab=amp1}
N 840 -170 840 -150 {lab=amp1}
N 1280 -40 1180 -40 {lab=vref}
N 1280 20 1280 40 {lab=dfoot}
N 1280 40 1280 50 {lab=dfoot}
N 1280 40 1370 40 {lab=dfoot}
N 1370 40 1460 40 {lab=dfoot}
N 960 -150 1100 -150 {lab=pgate}
N 1100 -150 1480 -150 {lab=pgate}
N -160 -320 20 -320 {lab=vdd}
N 120 810 160 810 {lab=nand_m}
N 160 810 220 810 {lab=nand_m}
N 340 700 460 700 {lab=act_n}
N 500 700 560 700 {lab=act}
N 1000 590 1060 590 {lab=oai_p}
N 1060 590 1120 590 {lab=oai_p}
N 760 810 850 810 {lab=oai_n}
N 850 810 1000 810 {lab=oai_n}
N 760 1130 760 1150 {lab=nor_p}
N 760 1150 760 1170 {lab=nor_p}
N 760 1150 840 1150 {lab=nor_p}
N 840 1150 940 1150 {lab=nor_p}
N 680 1100 680 1200 {lab=act_n}
N 680 1200 680 1320 {lab=act_n}
N 1320 570 1320 600 {lab=tb}
N 1320 600 1320 670 {lab=tb}
N 1640 570 1640 600 {lab=ta}
N 1640 600 1640 670 {lab=ta}
N 1320 1210 1320 1250 {lab=bb}
N 1320 1250 1320 1290 {lab=bb}
N 1640 1210 1640 1250 {lab=ba}
N 1640 1250 1640 1290 {lab=ba}
N 1320 600 1380 600 {lab=tb}
N 1380 600 1460 600 {lab=tb}
N 1640 600 1700 600 {lab=ta}
N 1700 600 1780 600 {lab=ta}
N 1320 1250 1380 1250 {lab=bb}
N 1380 1250 1460 1250 {lab=bb}
N 1640 1250 1700 1250 {lab=ba}
N 1700 1250 1780 1250 {lab=ba}
N 1180 700 1260 700 {lab=tb_gate}
N 1000 1260 1100 1260 {lab=bb_gate}
N 1940 960 2440 960 {lab=vpre}
N 0 920 120 920 {lab=vss}
N 300 100 400 100 {lab=tbias}
N 400 100 460 100 {lab=tbias}
N 1180 -40 1100 -40 {lab=vref}
N 1100 -40 1000 -40 {lab=vref}
N 1480 -280 1560 -280 {lab=pgate}
N 200 320 300 320 {lab=vss}
N 300 320 900 320 {lab=vss}
N 900 320 1280 320 {lab=vss}
N 280 700 320 700 {lab=act_n}
N 320 700 340 700 {lab=act_n}
N 560 700 620 700 {lab=act}
N 620 700 720 700 {lab=act}
N 1000 700 1080 700 {lab=tb_gate}
N 1080 700 1180 700 {lab=tb_gate}
N 1100 1260 1180 1260 {lab=bb_gate}
N 1180 1260 1260 1260 {lab=bb_gate}
N 1320 960 1640 960 {lab=vpre}
N 1640 960 1940 960 {lab=vpre}
N 0 440 120 440 {lab=vdd}
N 120 440 280 440 {lab=vdd}
N 120 920 500 920 {lab=vss}
N 1560 -280 1580 -280 {lab=pgate}
N 1580 -280 1740 -280 {lab=pgate}
N 1740 -280 1980 -280 {lab=pgate}
N 1980 -280 2120 -280 {lab=pgate}
N 2120 -280 2260 -280 {lab=pgate}
N 20 -320 300 -320 {lab=vdd}
N 300 -320 580 -320 {lab=vdd}
N 580 -320 840 -320 {lab=vdd}
N 840 -320 960 -320 {lab=vdd}
N -160 320 20 320 {lab=vss}
N 20 320 200 320 {lab=vss}
N 760 440 1000 440 {lab=vdd}
N 1000 440 1320 440 {lab=vdd}
N 500 920 760 920 {lab=vss}
N 760 920 1000 920 {lab=vss}
N 620 1420 760 1420 {lab=vss}
N 760 1420 1000 1420 {lab=vss}
N 1000 1420 1320 1420 {lab=vss}
N 1320 1420 1640 1420 {lab=vss}
N 280 440 500 440 {lab=vdd}
N 500 440 760 440 {lab=vdd}
N 1320 440 1640 440 {lab=vdd}
C {ipin.sym} -160 0 0 0 {name=p1 lab=en}
C {ipin.sym} -160 650 0 0 {name=p2 lab=hold}
C {ipin.sym} -160 1100 0 0 {name=p3 lab=presel1}
C {ipin.sym} -160 1140 0 0 {name=p4 lab=presel0}
C {opin.sym} 2440 -130 0 0 {name=p6 lab=ibias_reg}
C {opin.sym} 2440 -100 0 0 {name=p7 lab=ibias_amp}
C {opin.sym} 2440 -160 0 0 {name=p8 lab=ibleed}
C {opin.sym} 2440 960 0 0 {name=p9 lab=vpre}
C {iopin.sym} -160 -320 0 1 {name=p10 lab=vdd}
C {iopin.sym} -160 320 0 1 {name=p11 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 60 0 1 {name=l2 lab=vss}
C {asap7/cap.sym} 120 -90 0 0 {name=C2 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 120 -40 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 100 -120 0 0 {name=l4 lab=enb}
C {asap7/pfet.sym} 280 -220 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {asap7/res.sym} 300 -40 0 0 {name=R3 value=\{50k*res_scale\}}
C {asap7/nfet.sym} 280 170 0 0 {name=N5 model=nmos_lvt l=60n nfin=2}
C {asap7/nfet.sym} 180 170 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -220 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=vss}
C {asap7/cap.sym} 380 -150 0 0 {name=C5 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 380 -100 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 340 -180 0 0 {name=l9 lab=tsup}
C {asap7/pfet.sym} 560 -220 0 0 {name=N13 model=pmos_lvt l=60n nfin=4}
C {asap7/res.sym} 580 0 0 0 {name=R4 value=\{70k*res_scale\}}
C {lab_pin.sym} 520 -220 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 600 -220 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 50 0 0 {name=l12 lab=vss}
C {asap7/cap.sym} 520 -60 0 1 {name=C10 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 520 -10 0 0 {name=l13 lab=vss}
C {asap7/nfet.sym} 820 -40 0 0 {name=N8 model=nmos_lvt l=40n nfin=4}
C {asap7/nfet.sym} 980 -40 0 1 {name=N9 model=nmos_lvt l=40n nfin=4}
C {asap7/pfet.sym} 860 -220 0 1 {name=N10 model=pmos_lvt l=60n nfin=2}
C {asap7/pfet.sym} 940 -220 0 0 {name=N11 model=pmos_lvt l=60n nfin=2}
C {asap7/nfet.sym} 880 170 0 0 {name=N6 model=nmos_lvt l=60n nfin=2}
C {lab_wire.sym} 740 -40 0 0 {name=l14 lab=vx}
C {lab_pin.sym} 860 -40 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 940 -40 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 880 10 0 0 {name=l17 lab=tail}
C {lab_wire.sym} 460 100 0 0 {name=l18 lab=tbias}
C {asap7/cap.sym} 400 160 0 0 {name=C6 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 400 210 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 170 0 1 {name=l20 lab=vss}
C {asap7/cap.sym} 980 140 0 0 {name=C7 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 980 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 -220 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 -220 0 1 {name=l23 lab=vdd}
C {lab_wire.sym} 870 -150 0 0 {name=l24 lab=amp1}
C {asap7/cap.sym} 780 -140 0 1 {name=C8 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 780 -90 0 0 {name=l25 lab=vss}
C {asap7/res.sym} 1280 -70 0 0 {name=R1 value=\{400k*res_scale\}}
C {asap7/res.sym} 1280 -10 0 0 {name=R2 value=\{400k*res_scale\}}
C {asap7/nfet.sym} 1260 80 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 -120 0 1 {name=l26 lab=vdd}
C {lab_wire.sym} 1180 -40 0 0 {name=l27 lab=vref}
C {asap7/cap.sym} 1100 0 0 0 {name=C3 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1100 50 0 1 {name=l28 lab=vss}
C {asap7/cap.sym} 1460 70 0 0 {name=C4 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1460 120 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 1370 40 0 0 {name=l30 lab=dfoot}
C {lab_pin.sym} 1220 80 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1300 80 0 1 {name=l32 lab=vss}
C {lab_wire.sym} 1100 -150 0 0 {name=l33 lab=pgate}
C {asap7/cap.sym} 1560 -340 0 0 {name=C1 value=\{0.15p*cap_scale\}}
C {asap7/pfet.sym} 1720 -360 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 -390 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1740 -410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1680 -360 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1760 -360 0 1 {name=l37 lab=vdd}
C {asap7/cap.sym} 1580 -220 0 0 {name=C9 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1580 -170 0 1 {name=l38 lab=vss}
C {asap7/pfet.sym} 2000 -220 0 0 {name=N15 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2040 -250 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2040 -220 0 1 {name=l42 lab=vdd}
C {asap7/pfet.sym} 2140 -220 0 0 {name=N16 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2180 -250 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2180 -220 0 1 {name=l44 lab=vdd}
C {asap7/pfet.sym} 2280 -220 0 0 {name=N17 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2320 -250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2320 -220 0 1 {name=l46 lab=vdd}
C {asap7/pfet.sym} 100 540 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 260 540 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 100 760 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {asap7/nfet.sym} 100 860 0 0 {name=N21 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 140 540 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 300 540 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 140 760 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 140 860 0 1 {name=l50 lab=vss}
C {asap7/cap.sym} 220 840 0 0 {name=C12 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 220 890 0 1 {name=l51 lab=vss}
C {lab_wire.sym} 160 810 0 0 {name=l52 lab=nand_m}
C {lab_pin.sym} 220 540 0 0 {name=l53 lab=en}
C {lab_pin.sym} 60 860 0 0 {name=l54 lab=en}
C {asap7/pfet.sym} 480 600 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 480 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 600 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 340 700 0 0 {name=l57 lab=act_n}
C {asap7/cap.sym} 320 760 0 0 {name=C11 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 320 810 0 1 {name=l58 lab=vss}
C {asap7/pfet.sym} 740 540 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 980 540 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 980 640 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 740 760 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 740 860 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 980 860 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_wire.sym} 620 700 0 0 {name=l59 lab=act}
C {asap7/cap.sym} 560 760 0 0 {name=C13 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 560 810 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 780 540 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 540 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 640 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 780 760 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 780 860 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 860 0 1 {name=l66 lab=vss}
C {asap7/cap.sym} 1120 620 0 0 {name=C15 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1120 670 0 1 {name=l67 lab=vss}
C {lab_wire.sym} 1060 590 0 0 {name=l68 lab=oai_p}
C {asap7/cap.sym} 1120 840 0 0 {name=C16 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1120 890 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 850 810 0 0 {name=l70 lab=oai_n}
C {lab_pin.sym} 940 540 0 0 {name=l71 lab=presel1}
C {lab_pin.sym} 940 640 0 0 {name=l72 lab=presel0}
C {lab_pin.sym} 700 860 0 0 {name=l73 lab=presel1}
C {lab_pin.sym} 940 860 0 0 {name=l74 lab=presel0}
C {asap7/pfet.sym} 740 1100 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 780 1200 0 1 {name=N31 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 740 1320 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 980 1320 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1100 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 780 1320 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1020 1320 0 1 {name=l78 lab=vss}
C {asap7/cap.sym} 940 1180 0 0 {name=C17 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 940 1230 0 1 {name=l79 lab=vss}
C {lab_wire.sym} 840 1150 0 0 {name=l80 lab=nor_p}
C {lab_pin.sym} 660 1200 0 0 {name=l81 lab=act_n}
C {lab_pin.sym} 820 1200 0 1 {name=l82 lab=presel1}
C {lab_pin.sym} 940 1320 0 0 {name=l83 lab=presel1}
C {asap7/pfet.sym} 1300 540 0 0 {name=N35 model=pmos_rvt l=20n nfin=74}
C {asap7/res.sym} 1320 700 0 0 {name=R6 value=\{2879*res_scale\}}
C {asap7/res.sym} 1320 1180 0 0 {name=R8 value=\{1155*res_scale\}}
C {asap7/nfet.sym} 1300 1320 0 0 {name=N37 model=nmos_rvt l=20n nfin=51}
C {asap7/pfet.sym} 1620 540 0 0 {name=N34 model=pmos_rvt l=20n nfin=124}
C {asap7/res.sym} 1640 700 0 0 {name=R5 value=\{902*res_scale\}}
C {asap7/res.sym} 1640 1180 0 0 {name=R7 value=\{1095*res_scale\}}
C {asap7/nfet.sym} 1620 1320 0 0 {name=N36 model=nmos_rvt l=20n nfin=83}
C {lab_pin.sym} 1340 540 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1660 540 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1340 1320 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1660 1320 0 1 {name=l87 lab=vss}
C {asap7/cap.sym} 1460 630 0 0 {name=C20 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1460 680 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 1380 600 0 0 {name=l89 lab=tb}
C {asap7/cap.sym} 1780 630 0 0 {name=C19 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1780 680 0 1 {name=l90 lab=vss}
C {lab_wire.sym} 1700 600 0 0 {name=l91 lab=ta}
C {asap7/cap.sym} 1460 1280 0 0 {name=C22 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1460 1330 0 1 {name=l92 lab=vss}
C {lab_wire.sym} 1380 1250 0 0 {name=l93 lab=bb}
C {asap7/cap.sym} 1780 1280 0 0 {name=C21 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1780 1330 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 1700 1250 0 0 {name=l95 lab=ba}
C {lab_wire.sym} 1080 700 0 0 {name=l96 lab=tb_gate}
C {asap7/cap.sym} 1180 760 0 0 {name=C14 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1180 810 0 1 {name=l97 lab=vss}
C {lab_wire.sym} 1180 1260 0 0 {name=l98 lab=bb_gate}
C {asap7/cap.sym} 1100 1320 0 0 {name=C18 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 1100 1370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1580 540 0 0 {name=l100 lab=act_n}
C {lab_pin.sym} 1580 1320 0 0 {name=l101 lab=act}
C {lab_pin.sym} 0 440 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 0 920 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 620 1420 0 0 {name=l109 lab=vss}
C {ipin.sym} -160 1200 0 0 {name=p12 lab=pre5}
C {ipin.sym} -160 1240 0 0 {name=p13 lab=pre4}
C {ipin.sym} -160 1280 0 0 {name=p14 lab=pre3}
C {ipin.sym} -160 1320 0 0 {name=p15 lab=pre2}
C {ipin.sym} -160 1360 0 0 {name=p16 lab=pre1}
C {ipin.sym} -160 1400 0 0 {name=p17 lab=pre0}
T {minimum size logic} 3380 475 0 0 0.2 0.2 {}
T {act_n held high while the ladder
is selected, so the four legs are off; 8 fins like N20} 3380 775 0 0 0.2 0.2 {}
T {20k, 35 uA only while
the ladder is selected} 4215 532 0 0 0.2 0.2 {}
T {16 fins pull ladder_on_b
to about 60 mV against R11} 4330 655 0 0 0.2 0.2 {}
T {shares N20 and N21,
so hold and en cost no devices} 4330 775 0 0 0.2 0.2 {}
T {wire load} 3985 782 0 0 0.2 0.2 {}
T {wire load} 3425 642 0 0 0.2 0.2 {}
T {wire load} 3515 922 0 0 0.2 0.2 {}
T {header, rvt for low leakage
into vpre after release, 9 Ohm} 4770 495 0 0 0.2 0.2 {}
T {drives the footer's gate} 4770 735 0 0 0.2 0.2 {}
T {minimum size logic} 4770 855 0 0 0.2 0.2 {}
T {wire load} 4725 1002 0 0 0.2 0.2 {}
T {footer, rvt, 9 Ohm} 5030 1035 0 0 0.2 0.2 {}
T {wire load} 4735 622 0 0 0.2 0.2 {}
T {wire load} 5295 1042 0 0 0.2 0.2 {}
T {34 % of the ladder's
conductance, up} 5615 662 0 0 0.2 0.2 {}
T {32 %, down} 5775 1092 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 6120 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 6130 850 0 0 0.2 0.2 {}
T {wire load} 6235 762 0 0 0.2 0.2 {}
T {20000 to the rail, a shunt
bit costs one fet, not two} 6535 662 0 0 0.2 0.2 {}
T {shunt, under 2 % of
the rail resistor} 6660 775 0 0 0.2 0.2 {}
T {wire load} 6715 942 0 0 0.2 0.2 {}
T {1 code of 0.34 vdd / 63
with the driver} 6655 1112 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 7020 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 7030 850 0 0 0.2 0.2 {}
T {wire load} 7135 762 0 0 0.2 0.2 {}
T {10000 to the rail, a shunt
bit costs one fet, not two} 7435 662 0 0 0.2 0.2 {}
T {shunt, under 2 % of
the rail resistor} 7560 775 0 0 0.2 0.2 {}
T {wire load} 7615 942 0 0 0.2 0.2 {}
T {2 codes of 0.34 vdd / 63
with the driver} 7555 1112 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 7920 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 7930 850 0 0 0.2 0.2 {}
T {wire load} 8035 762 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 8450 635 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 8460 775 0 0 0.2 0.2 {}
T {wire load} 8515 942 0 0 0.2 0.2 {}
T {4 codes of 0.34 vdd / 63
with the driver} 8455 1112 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 8820 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 8830 850 0 0 0.2 0.2 {}
T {wire load} 8935 762 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 9350 635 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 9360 775 0 0 0.2 0.2 {}
T {wire load} 9415 942 0 0 0.2 0.2 {}
T {8 codes of 0.34 vdd / 63
with the driver} 9355 1112 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 9720 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 9730 850 0 0 0.2 0.2 {}
T {wire load} 9835 762 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 10250 635 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 10260 775 0 0 0.2 0.2 {}
T {wire load} 10315 942 0 0 0.2 0.2 {}
T {16 codes of 0.34 vdd / 63
with the driver} 10255 1112 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 10620 520 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 10630 850 0 0 0.2 0.2 {}
T {wire load} 10735 762 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 11150 635 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 11160 775 0 0 0.2 0.2 {}
T {wire load} 11215 942 0 0 0.2 0.2 {}
T {32 codes of 0.34 vdd / 63
with the driver} 11155 1112 0 0 0.2 0.2 {}
T {follower of vctrl onto vpre} 11700 380 0 0 0.25 0.25 {}
T {l=60n mirror for gain} 11540 620 0 0 0.2 0.2 {}
T {matches N65} 12170 635 0 0 0.2 0.2 {}
T {wire load} 11665 802 0 0 0.2 0.2 {}
T {slvt keeps the tail in
saturation at vctrl 0.25 V} 11470 890 0 0 0.2 0.2 {}
T {output fed back, unity gain} 12170 835 0 0 0.2 0.2 {}
T {wire load} 12115 962 0 0 0.2 0.2 {}
T {tail on tbias, l=60n} 12000 1010 0 0 0.2 0.2 {}
T {ladder select: presel 3 during hold} 3160 380 0 0 0.25 0.25 {}
T {ladder rails} 4580 380 0 0 0.25 0.25 {}
T {fixed legs} 5600 380 0 0 0.25 0.25 {}
T {code bits, LSB first} 6060 380 0 0 0.25 0.25 {}
N 3080 440 3240 440 {}
N 3240 440 3280 440 {}
N 3280 440 4200 440 {}
N 4200 440 4640 440 {}
N 3280 500 3260 500 {}
N 3280 800 3240 800 {}
N 3240 800 3220 800 {}
N 3280 470 3280 440 {}
N 3280 530 3280 620 {}
N 3280 620 3280 650 {}
N 3280 710 3280 740 {}
N 3280 740 3280 770 {}
N 3080 620 3140 620 {}
N 3140 620 3280 620 {}
N 3320 500 3360 500 {}
N 3360 500 3360 600 {}
N 3360 600 3360 800 {}
N 3360 800 3320 800 {}
N 4200 490 4200 440 {}
N 4200 680 4220 680 {}
N 4200 800 4220 800 {}
N 4200 550 4200 600 {}
N 4200 600 4200 650 {}
N 4200 710 4200 740 {}
N 4200 740 4200 770 {}
N 4200 740 4150 740 {}
N 4150 740 4060 740 {}
N 3360 600 3500 600 {}
N 3500 600 3560 600 {}
N 3560 600 4200 600 {}
N 120 730 270 730 {}
N 270 730 270 1500 {}
N 270 1500 3280 1500 {}
N 3280 1500 3280 940 {}
N 3280 940 3280 880 {}
N 3280 830 3280 880 {}
N 3280 880 3400 880 {}
N 3400 880 3500 880 {}
N 3500 880 4200 880 {}
N 4200 880 4200 830 {}
N 680 1320 680 1460 {}
N 680 1460 3140 1460 {}
N 3140 1460 3140 620 {}
N 4200 600 4580 600 {}
N 4580 520 4580 600 {}
N 4580 600 4580 760 {}
N 4580 760 4580 880 {}
N 4640 520 4660 520 {}
N 4600 520 4580 520 {}
N 4640 490 4640 440 {}
N 4640 760 4660 760 {}
N 4640 730 4640 700 {}
N 4640 880 4660 880 {}
N 4600 760 4580 760 {}
N 4600 880 4580 880 {}
N 4640 790 4640 820 {}
N 4640 820 4640 850 {}
N 4640 820 4840 820 {}
N 4840 820 4840 900 {}
N 4840 900 4840 960 {}
N 4840 960 4840 1060 {}
N 4800 960 4840 960 {}
N 4900 1060 4920 1060 {}
N 4840 1060 4860 1060 {}
N 4640 550 4640 580 {}
N 4900 1030 4900 1000 {}
N 2440 960 2480 960 {}
N 2480 960 2480 1160 {}
N 5600 580 5600 620 {}
N 5600 680 5600 1160 {}
N 5760 1000 5760 1050 {}
N 5760 1110 5760 1160 {}
N 6100 580 6100 620 {}
N 6100 800 6120 800 {}
N 6100 680 6100 720 {}
N 6100 720 6100 770 {}
N 6100 830 6100 1000 {}
N 6100 720 6160 720 {}
N 6160 720 6220 720 {}
N 6220 720 6480 720 {}
N 6520 580 6520 620 {}
N 6520 680 6520 740 {}
N 6480 720 6480 800 {}
N 6520 800 6540 800 {}
N 6520 740 6520 770 {}
N 6520 830 6520 1000 {}
N 6520 740 6580 740 {}
N 6580 740 6640 740 {}
N 6640 740 6640 900 {}
N 6640 900 6640 1070 {}
N 6640 900 6700 900 {}
N 6640 1130 6640 1160 {}
N 7000 580 7000 620 {}
N 7000 800 7020 800 {}
N 7000 680 7000 720 {}
N 7000 720 7000 770 {}
N 7000 830 7000 1000 {}
N 7000 720 7060 720 {}
N 7060 720 7120 720 {}
N 7120 720 7380 720 {}
N 7420 580 7420 620 {}
N 7420 680 7420 740 {}
N 7380 720 7380 800 {}
N 7420 800 7440 800 {}
N 7420 740 7420 770 {}
N 7420 830 7420 1000 {}
N 7420 740 7480 740 {}
N 7480 740 7540 740 {}
N 7540 740 7540 900 {}
N 7540 900 7540 1070 {}
N 7540 900 7600 900 {}
N 7540 1130 7540 1160 {}
N 7900 580 7900 620 {}
N 7900 800 7920 800 {}
N 7900 680 7900 720 {}
N 7900 720 7900 770 {}
N 7900 830 7900 1000 {}
N 7900 720 7960 720 {}
N 7960 720 8020 720 {}
N 8020 720 8280 720 {}
N 8320 660 8340 660 {}
N 8320 580 8320 630 {}
N 8320 690 8320 740 {}
N 8280 660 8280 660 {}
N 8280 660 8280 720 {}
N 8280 720 8280 800 {}
N 8320 800 8340 800 {}
N 8320 740 8320 770 {}
N 8320 830 8320 1000 {}
N 8320 740 8380 740 {}
N 8380 740 8440 740 {}
N 8440 740 8440 900 {}
N 8440 900 8440 1070 {}
N 8440 900 8500 900 {}
N 8440 1130 8440 1160 {}
N 8800 580 8800 620 {}
N 8800 800 8820 800 {}
N 8800 680 8800 720 {}
N 8800 720 8800 770 {}
N 8800 830 8800 1000 {}
N 8800 720 8860 720 {}
N 8860 720 8920 720 {}
N 8920 720 9180 720 {}
N 9220 660 9240 660 {}
N 9220 580 9220 630 {}
N 9220 690 9220 740 {}
N 9180 660 9180 660 {}
N 9180 660 9180 720 {}
N 9180 720 9180 800 {}
N 9220 800 9240 800 {}
N 9220 740 9220 770 {}
N 9220 830 9220 1000 {}
N 9220 740 9280 740 {}
N 9280 740 9340 740 {}
N 9340 740 9340 900 {}
N 9340 900 9340 1070 {}
N 9340 900 9400 900 {}
N 9340 1130 9340 1160 {}
N 9700 580 9700 620 {}
N 9700 800 9720 800 {}
N 9700 680 9700 720 {}
N 9700 720 9700 770 {}
N 9700 830 9700 1000 {}
N 9700 720 9760 720 {}
N 9760 720 9820 720 {}
N 9820 720 10080 720 {}
N 10120 660 10140 660 {}
N 10120 580 10120 630 {}
N 10120 690 10120 740 {}
N 10080 660 10080 660 {}
N 10080 660 10080 720 {}
N 10080 720 10080 800 {}
N 10120 800 10140 800 {}
N 10120 740 10120 770 {}
N 10120 830 10120 1000 {}
N 10120 740 10180 740 {}
N 10180 740 10240 740 {}
N 10240 740 10240 900 {}
N 10240 900 10240 1070 {}
N 10240 900 10300 900 {}
N 10240 1130 10240 1160 {}
N 10600 580 10600 620 {}
N 10600 800 10620 800 {}
N 10600 680 10600 720 {}
N 10600 720 10600 770 {}
N 10600 830 10600 1000 {}
N 10600 720 10660 720 {}
N 10660 720 10720 720 {}
N 10720 720 10980 720 {}
N 11020 660 11040 660 {}
N 11020 580 11020 630 {}
N 11020 690 11020 740 {}
N 10980 660 10980 660 {}
N 10980 660 10980 720 {}
N 10980 720 10980 800 {}
N 11020 800 11040 800 {}
N 11020 740 11020 770 {}
N 11020 830 11020 1000 {}
N 11020 740 11080 740 {}
N 11080 740 11140 740 {}
N 11140 740 11140 900 {}
N 11140 900 11140 1070 {}
N 11140 900 11200 900 {}
N 11140 1130 11140 1160 {}
N 11800 660 11780 660 {}
N 12040 660 12060 660 {}
N 11800 560 12040 560 {}
N 11800 630 11800 560 {}
N 12040 630 12040 560 {}
N 11840 660 11880 660 {}
N 11880 660 12000 660 {}
N 11800 690 11800 720 {}
N 11800 720 11800 760 {}
N 11800 760 11800 830 {}
N 11800 720 11880 720 {}
N 11880 720 11880 660 {}
N 11800 760 11770 760 {}
N 11770 760 11740 760 {}
N 11800 860 11820 860 {}
N 11600 860 11760 860 {}
N 12040 690 12040 760 {}
N 12040 760 12040 830 {}
N 12040 860 12060 860 {}
N 12040 760 11980 760 {}
N 11980 760 11980 860 {}
N 11980 860 12000 860 {}
N 12040 760 12160 760 {}
N 12160 760 12160 1160 {}
N 11800 890 11800 920 {}
N 11800 920 11860 920 {}
N 11860 920 11920 920 {}
N 11920 920 12040 920 {}
N 12040 890 12040 920 {}
N 12040 920 12100 920 {}
N 11920 920 11920 970 {}
N 11920 1000 11940 1000 {}
N 4640 580 4720 580 {}
N 4720 580 4800 580 {}
N 4800 580 5600 580 {}
N 5600 580 6100 580 {}
N 6100 580 6520 580 {}
N 6520 580 7000 580 {}
N 7000 580 7420 580 {}
N 7420 580 7900 580 {}
N 7900 580 8320 580 {}
N 8320 580 8800 580 {}
N 8800 580 9220 580 {}
N 9220 580 9700 580 {}
N 9700 580 10120 580 {}
N 10120 580 10600 580 {}
N 10600 580 11020 580 {}
N 4900 1000 5200 1000 {}
N 5200 1000 5280 1000 {}
N 5280 1000 5760 1000 {}
N 5760 1000 6100 1000 {}
N 6100 1000 6520 1000 {}
N 6520 1000 7000 1000 {}
N 7000 1000 7420 1000 {}
N 7420 1000 7900 1000 {}
N 7900 1000 8320 1000 {}
N 8320 1000 8800 1000 {}
N 8800 1000 9220 1000 {}
N 9220 1000 9700 1000 {}
N 9700 1000 10120 1000 {}
N 10120 1000 10600 1000 {}
N 10600 1000 11020 1000 {}
N 2480 1160 5600 1160 {}
N 5600 1160 5760 1160 {}
N 5760 1160 6640 1160 {}
N 6640 1160 7540 1160 {}
N 7540 1160 8440 1160 {}
N 8440 1160 9340 1160 {}
N 9340 1160 10240 1160 {}
N 10240 1160 11140 1160 {}
N 11140 1160 12160 1160 {}
C {lab_pin.sym} 3240 440 0 0 {name=l401 lab=vdd}
C {asap7/pfet.sym} 3300 500 0 1 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3260 500 0 0 {name=l402 lab=vdd}
C {asap7/nfet.sym} 3300 800 0 1 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3220 800 0 0 {name=l403 lab=vss}
C {asap7/res.sym} 4200 520 0 0 {name=R11 value=\{20000*res_scale\}}
C {asap7/nfet.sym} 4180 680 0 0 {name=N40 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4220 680 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 4160 680 0 0 {name=l405 lab=presel1}
C {asap7/nfet.sym} 4180 800 0 0 {name=N41 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4220 800 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 4160 800 0 0 {name=l407 lab=presel0}
C {asap7/cap.sym} 4060 770 0 1 {name=C32 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4060 800 0 0 {name=l408 lab=vss}
C {asap7/cap.sym} 3500 630 0 1 {name=C31 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3500 660 0 0 {name=l409 lab=vss}
C {lab_wire.sym} 3560 600 0 0 {name=l410 lab=ladder_on_b}
C {lab_wire.sym} 4150 740 0 0 {name=l411 lab=select_1}
C {asap7/cap.sym} 3500 910 0 0 {name=C30 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3500 940 0 1 {name=l412 lab=vss}
C {lab_wire.sym} 3400 880 0 0 {name=l413 lab=hold_en}
C {asap7/pfet.sym} 4620 520 0 0 {name=N44 model=pmos_rvt l=20n nfin=800}
C {lab_pin.sym} 4660 520 0 1 {name=l414 lab=vdd}
C {asap7/pfet.sym} 4620 760 0 0 {name=N42 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4660 760 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 4640 700 0 1 {name=l416 lab=vdd}
C {asap7/nfet.sym} 4620 880 0 0 {name=N43 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 4660 880 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 4640 910 0 1 {name=l418 lab=vss}
C {asap7/cap.sym} 4800 990 0 1 {name=C33 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4800 1020 0 0 {name=l419 lab=vss}
C {lab_wire.sym} 4840 900 0 0 {name=l420 lab=ladder_on}
C {asap7/nfet.sym} 4880 1060 0 0 {name=N45 model=nmos_rvt l=20n nfin=560}
C {lab_pin.sym} 4920 1060 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 4900 1090 0 1 {name=l422 lab=vss}
C {asap7/cap.sym} 4720 610 0 0 {name=C34 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4720 640 0 1 {name=l423 lab=vss}
C {asap7/cap.sym} 5280 1030 0 0 {name=C35 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 5280 1060 0 1 {name=l424 lab=vss}
C {asap7/res.sym} 5600 650 0 0 {name=R12 value=\{1650*res_scale\}}
C {asap7/res.sym} 5760 1080 2 0 {name=R13 value=\{1766*res_scale\}}
C {lab_wire.sym} 4800 580 0 0 {name=l425 lab=ladder_top}
C {lab_wire.sym} 5200 1000 0 0 {name=l426 lab=ladder_bottom}
C {asap7/res.sym} 6100 650 0 0 {name=R14 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 6080 800 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 6120 800 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 6060 800 0 0 {name=l428 lab=pre0}
C {lab_wire.sym} 6160 720 0 0 {name=l429 lab=code0_b}
C {asap7/cap.sym} 6220 750 0 0 {name=C36 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6220 780 0 1 {name=l430 lab=vss}
C {asap7/res.sym} 6520 650 0 0 {name=R15 value=\{20000*res_scale\}}
C {asap7/nfet.sym} 6500 800 0 0 {name=N47 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 6540 800 0 1 {name=l431 lab=vss}
C {lab_wire.sym} 6580 740 0 0 {name=l432 lab=leg0}
C {asap7/cap.sym} 6700 930 0 0 {name=C42 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6700 960 0 1 {name=l433 lab=vss}
C {asap7/res.sym} 6640 1100 0 0 {name=R16 value=\{92593*res_scale\}}
C {asap7/res.sym} 7000 650 0 0 {name=R17 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 6980 800 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 7020 800 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 6960 800 0 0 {name=l435 lab=pre1}
C {lab_wire.sym} 7060 720 0 0 {name=l436 lab=code1_b}
C {asap7/cap.sym} 7120 750 0 0 {name=C37 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 7120 780 0 1 {name=l437 lab=vss}
C {asap7/res.sym} 7420 650 0 0 {name=R18 value=\{10000*res_scale\}}
C {asap7/nfet.sym} 7400 800 0 0 {name=N49 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 7440 800 0 1 {name=l438 lab=vss}
C {lab_wire.sym} 7480 740 0 0 {name=l439 lab=leg1}
C {asap7/cap.sym} 7600 930 0 0 {name=C43 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 7600 960 0 1 {name=l440 lab=vss}
C {asap7/res.sym} 7540 1100 0 0 {name=R19 value=\{46296*res_scale\}}
C {asap7/res.sym} 7900 650 0 0 {name=R20 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 7880 800 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 7920 800 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 7860 800 0 0 {name=l442 lab=pre2}
C {lab_wire.sym} 7960 720 0 0 {name=l443 lab=code2_b}
C {asap7/cap.sym} 8020 750 0 0 {name=C38 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 8020 780 0 1 {name=l444 lab=vss}
C {asap7/pfet.sym} 8300 660 0 0 {name=N51 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 8340 660 0 1 {name=l445 lab=vdd}
C {asap7/nfet.sym} 8300 800 0 0 {name=N52 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 8340 800 0 1 {name=l446 lab=vss}
C {lab_wire.sym} 8380 740 0 0 {name=l447 lab=leg2}
C {asap7/cap.sym} 8500 930 0 0 {name=C44 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 8500 960 0 1 {name=l448 lab=vss}
C {asap7/res.sym} 8440 1100 0 0 {name=R21 value=\{25149*res_scale\}}
C {asap7/res.sym} 8800 650 0 0 {name=R22 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 8780 800 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8820 800 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 8760 800 0 0 {name=l450 lab=pre3}
C {lab_wire.sym} 8860 720 0 0 {name=l451 lab=code3_b}
C {asap7/cap.sym} 8920 750 0 0 {name=C39 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 8920 780 0 1 {name=l452 lab=vss}
C {asap7/pfet.sym} 9200 660 0 0 {name=N54 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 9240 660 0 1 {name=l453 lab=vdd}
C {asap7/nfet.sym} 9200 800 0 0 {name=N55 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 9240 800 0 1 {name=l454 lab=vss}
C {lab_wire.sym} 9280 740 0 0 {name=l455 lab=leg3}
C {asap7/cap.sym} 9400 930 0 0 {name=C45 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 9400 960 0 1 {name=l456 lab=vss}
C {asap7/res.sym} 9340 1100 0 0 {name=R23 value=\{12575*res_scale\}}
C {asap7/res.sym} 9700 650 0 0 {name=R24 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 9680 800 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 9720 800 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 9660 800 0 0 {name=l458 lab=pre4}
C {lab_wire.sym} 9760 720 0 0 {name=l459 lab=code4_b}
C {asap7/cap.sym} 9820 750 0 0 {name=C40 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 9820 780 0 1 {name=l460 lab=vss}
C {asap7/pfet.sym} 10100 660 0 0 {name=N57 model=pmos_lvt l=20n nfin=56}
C {lab_pin.sym} 10140 660 0 1 {name=l461 lab=vdd}
C {asap7/nfet.sym} 10100 800 0 0 {name=N58 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 10140 800 0 1 {name=l462 lab=vss}
C {lab_wire.sym} 10180 740 0 0 {name=l463 lab=leg4}
C {asap7/cap.sym} 10300 930 0 0 {name=C46 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 10300 960 0 1 {name=l464 lab=vss}
C {asap7/res.sym} 10240 1100 0 0 {name=R25 value=\{6287*res_scale\}}
C {asap7/res.sym} 10600 650 0 0 {name=R26 value=\{50000*res_scale\}}
C {asap7/nfet.sym} 10580 800 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 10620 800 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 10560 800 0 0 {name=l466 lab=pre5}
C {lab_wire.sym} 10660 720 0 0 {name=l467 lab=code5_b}
C {asap7/cap.sym} 10720 750 0 0 {name=C41 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 10720 780 0 1 {name=l468 lab=vss}
C {asap7/pfet.sym} 11000 660 0 0 {name=N60 model=pmos_lvt l=20n nfin=112}
C {lab_pin.sym} 11040 660 0 1 {name=l469 lab=vdd}
C {asap7/nfet.sym} 11000 800 0 0 {name=N61 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 11040 800 0 1 {name=l470 lab=vss}
C {lab_wire.sym} 11080 740 0 0 {name=l471 lab=leg5}
C {asap7/cap.sym} 11200 930 0 0 {name=C47 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 11200 960 0 1 {name=l472 lab=vss}
C {asap7/res.sym} 11140 1100 0 0 {name=R27 value=\{3144*res_scale\}}
C {asap7/pfet.sym} 11820 660 0 1 {name=N65 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 11780 660 0 0 {name=l473 lab=vdd}
C {asap7/pfet.sym} 12020 660 0 0 {name=N66 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 12060 660 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 11800 560 0 0 {name=l475 lab=vdd}
C {asap7/cap.sym} 11740 790 0 1 {name=C49 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 11740 820 0 0 {name=l476 lab=vss}
C {lab_wire.sym} 11770 760 0 0 {name=l477 lab=follow_mirror}
C {asap7/nfet.sym} 11780 860 0 0 {name=N63 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 11820 860 0 1 {name=l478 lab=vss}
C {ipin.sym} 11600 860 0 0 {name=p18 lab=vctrl}
C {asap7/nfet.sym} 12020 860 0 0 {name=N64 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 12060 860 0 1 {name=l479 lab=vss}
C {asap7/cap.sym} 12100 950 0 0 {name=C48 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 12100 980 0 1 {name=l480 lab=vss}
C {lab_wire.sym} 11860 920 0 0 {name=l481 lab=follow_tail}
C {asap7/nfet.sym} 11900 1000 0 0 {name=N62 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 11940 1000 0 1 {name=l482 lab=vss}
C {lab_pin.sym} 11880 1000 0 0 {name=l483 lab=tbias}
C {lab_pin.sym} 11920 1030 0 1 {name=l484 lab=vss}
T {span select: presel 2 during hold} 1960 380 0 0 0.25 0.25 {}
T {minimum size logic} 1950 845 0 0 0.2 0.2 {}
T {wire load} 2010 712 0 0 0.2 0.2 {}
T {minimum size logic} 2360 595 0 0 0.2 0.2 {}
T {shares N20 and N21
like the ladder select} 2240 700 0 0 0.2 0.2 {}
T {minimum size logic} 2180 845 0 0 0.2 0.2 {}
T {wire load} 2235 782 0 0 0.2 0.2 {}
T {wire load} 2755 650 0 0 0.2 0.2 {}
T {minimum size logic} 2880 775 0 0 0.2 0.2 {}
T {minimum size logic} 3100 520 0 0 0.2 0.2 {}
T {8 fins like N38} 3380 655 0 0 0.2 0.2 {}
T {wire load} 3160 757 0 0 0.2 0.2 {}
N 1640 440 2000 440 {}
N 2000 440 2140 440 {}
N 2140 440 2340 440 {}
N 2340 440 2520 440 {}
N 2520 440 2680 440 {}
N 2680 440 3080 440 {}
N 2000 490 2000 440 {}
N 2000 520 2020 520 {}
N 2000 760 2020 760 {}
N 2000 790 2000 820 {}
N 1960 520 1960 640 {}
N 1960 640 1960 760 {}
N 1940 640 1960 640 {}
N 2000 550 2000 640 {}
N 2000 640 2000 730 {}
N 2000 640 2060 640 {}
N 2060 640 2100 640 {}
N 2140 490 2140 440 {}
N 2140 520 2160 520 {}
N 2100 520 2100 640 {}
N 2100 640 2100 700 {}
N 2140 550 2140 580 {}
N 2140 580 2140 670 {}
N 2140 700 2160 700 {}
N 2140 730 2140 760 {}
N 2140 760 2140 790 {}
N 2140 760 2220 760 {}
N 2080 820 2100 820 {}
N 2140 820 2160 820 {}
N 2140 850 2140 880 {}
N 2140 880 3280 880 {}
N 2340 490 2340 440 {}
N 2340 520 2360 520 {}
N 2280 520 2300 520 {}
N 2340 550 2340 580 {}
N 2520 490 2520 440 {}
N 2520 520 2540 520 {}
N 2460 520 2480 520 {}
N 2520 550 2520 580 {}
N 2680 490 2680 440 {}
N 2680 520 2700 520 {}
N 2620 520 2640 520 {}
N 2680 550 2680 580 {}
N 2140 580 2340 580 {}
N 2340 580 2520 580 {}
N 2520 580 2680 580 {}
N 2680 580 2740 580 {}
N 2740 580 2800 580 {}
N 2800 580 3040 580 {}
N 2800 580 2800 680 {}
N 2800 680 2800 800 {}
N 2840 650 2840 630 {}
N 2840 680 2860 680 {}
N 2840 800 2860 800 {}
N 2840 830 2840 850 {}
N 2840 710 2840 740 {}
N 2840 740 2840 770 {}
N 2840 740 2960 740 {}
N 3040 500 3040 580 {}
N 3040 580 3040 680 {}
N 3040 680 3240 680 {}
N 3080 470 3080 440 {}
N 3080 500 3100 500 {}
N 3080 530 3080 620 {}
N 3280 680 3300 680 {}
N 3280 740 3240 740 {}
C {asap7/pfet.sym} 1980 520 0 0 {name=N67 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 1980 760 0 0 {name=N68 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 520 0 1 {name=l485 lab=vdd}
C {lab_pin.sym} 2020 760 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 2000 820 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 1940 640 0 0 {name=l488 lab=presel0}
C {asap7/cap.sym} 2060 670 0 0 {name=C50 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2060 700 0 1 {name=l489 lab=vss}
C {lab_wire.sym} 2040 640 0 0 {name=l490 lab=presel0_b}
C {asap7/pfet.sym} 2120 520 0 0 {name=N69 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2320 520 0 0 {name=N70 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2500 520 0 0 {name=N71 model=pmos_lvt l=20n nfin=2}
C {asap7/pfet.sym} 2660 520 0 0 {name=N72 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2160 520 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 2360 520 0 1 {name=l492 lab=vdd}
C {lab_pin.sym} 2540 520 0 1 {name=l493 lab=vdd}
C {lab_pin.sym} 2700 520 0 1 {name=l494 lab=vdd}
C {lab_pin.sym} 2280 520 0 0 {name=l495 lab=presel1}
C {lab_pin.sym} 2460 520 0 0 {name=l496 lab=hold}
C {lab_pin.sym} 2620 520 0 0 {name=l497 lab=en}
C {asap7/nfet.sym} 2120 700 0 0 {name=N73 model=nmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 2120 820 0 0 {name=N74 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2160 700 0 1 {name=l498 lab=vss}
C {lab_pin.sym} 2160 820 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 2080 820 0 0 {name=l500 lab=presel1}
C {asap7/cap.sym} 2220 790 0 0 {name=C51 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2220 820 0 1 {name=l501 lab=vss}
C {lab_wire.sym} 2190 760 0 0 {name=l502 lab=select_2}
C {asap7/cap.sym} 2740 610 0 0 {name=C52 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2740 640 0 1 {name=l503 lab=vss}
C {lab_wire.sym} 2960 580 0 0 {name=l504 lab=span_on_b}
C {asap7/pfet.sym} 2820 680 0 0 {name=N75 model=pmos_lvt l=20n nfin=2}
C {asap7/nfet.sym} 2820 800 0 0 {name=N76 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2840 630 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 2860 680 0 1 {name=l506 lab=vdd}
C {lab_pin.sym} 2860 800 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 2840 850 0 1 {name=l508 lab=vss}
C {opin.sym} 2960 740 0 0 {name=p19 lab=span_on}
C {asap7/pfet.sym} 3060 500 0 0 {name=N77 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3100 500 0 1 {name=l509 lab=vdd}
C {asap7/nfet.sym} 3260 680 0 0 {name=N78 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3300 680 0 1 {name=l510 lab=vss}
C {asap7/cap.sym} 3240 770 0 0 {name=C53 value=\{0.15f*wire_scale\}}
C {lab_wire.sym} 3260 740 0 0 {name=l511 lab=act_stack}
