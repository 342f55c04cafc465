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
T {vdd/2, so the pump reference follows vdd} 1300 -100 0 0 0.2 0.2 {}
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
T {1:1 with N13} 1840 -310 0 0 0.2 0.2 {}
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
T {2879, on for presel 1 and 2,
sets the middle preset at 45.36 % of vdd} 1340 720 0 0 0.2 0.2 {}
T {1155, on for presel 0 and 1,
sets the low preset at 38.57 % of vdd} 1340 1200 0 0 0.2 0.2 {}
T {switch about 116 Ohm at tt} 1320 1340 0 0 0.2 0.2 {}
T {rail switches get full gate drive,
4 to 9 % of each leg. The switches do
not follow res_scale, so their fins are
15 % over the first cut to keep each
preset within 1 mV at ss and ff} 1640 490 0 0 0.2 0.2 {}
T {902 sets the high preset at 61.43 % of vdd.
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
N 1840 -220 1840 -280 {lab=pgate}
N 1880 -250 1900 -250 {lab=vdd}
N 1880 -220 1900 -220 {lab=vdd}
N 1880 -190 1880 -70 {lab=ibias_cp}
N 1880 -70 2440 -70 {lab=ibias_cp}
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
N 1740 -280 1840 -280 {lab=pgate}
N 1840 -280 1980 -280 {lab=pgate}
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
C {opin.sym} 2440 -70 0 0 {name=p5 lab=ibias_cp}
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
C {asap7/pfet.sym} 1860 -220 0 0 {name=N14 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1900 -250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1900 -220 0 1 {name=l40 lab=vdd}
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
T {act_n held high while the ladder
is selected, so the four legs are off; 8 fins like N20} 2760 480 0 0 0.2 0.2 {}
T {minimum size logic} 2760 650 0 0 0.2 0.2 {}
T {20k, 35 uA only while
the ladder is selected} 2760 820 0 0 0.2 0.2 {}
T {16 fins pull ladder_on_b
to about 60 mV against R11} 2760 990 0 0 0.2 0.2 {}
T {shares N20 and N21,
so hold and en cost no devices} 2760 1160 0 0 0.2 0.2 {}
T {drives the footer's gate} 3160 480 0 0 0.2 0.2 {}
T {minimum size logic} 3160 650 0 0 0.2 0.2 {}
T {header, rvt for low leakage
into vpre after release, 9 Ohm} 3160 820 0 0 0.2 0.2 {}
T {footer, rvt, 9 Ohm} 3160 990 0 0 0.2 0.2 {}
T {34 % of the ladder's
conductance, up} 3560 480 0 0 0.2 0.2 {}
T {32 %, down} 3560 650 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 3960 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 3960 650 0 0 0.2 0.2 {}
T {20000 to the rail, a shunt
bit costs one fet, not two} 3960 820 0 0 0.2 0.2 {}
T {shunt, under 2 % of
the rail resistor} 3960 990 0 0 0.2 0.2 {}
T {1 code of 0.34 vdd / 63
with the driver} 3960 1160 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 4380 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 4380 650 0 0 0.2 0.2 {}
T {10000 to the rail, a shunt
bit costs one fet, not two} 4380 820 0 0 0.2 0.2 {}
T {shunt, under 2 % of
the rail resistor} 4380 990 0 0 0.2 0.2 {}
T {2 codes of 0.34 vdd / 63
with the driver} 4380 1160 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 4800 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 4800 650 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 4800 820 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 4800 990 0 0 0.2 0.2 {}
T {4 codes of 0.34 vdd / 63
with the driver} 4800 1160 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 5220 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 5220 650 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 5220 820 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 5220 990 0 0 0.2 0.2 {}
T {8 codes of 0.34 vdd / 63
with the driver} 5220 1160 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 5640 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 5640 650 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 5640 820 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 5640 990 0 0 0.2 0.2 {}
T {16 codes of 0.34 vdd / 63
with the driver} 5640 1160 0 0 0.2 0.2 {}
T {50k pull-up, code_b is pre inverted} 6060 480 0 0 0.2 0.2 {}
T {2 fins, code_b at 20 mV
against 50k} 6060 650 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 6060 820 0 0 0.2 0.2 {}
T {driver, 2 % of the leg,
p and n equal at tt} 6060 990 0 0 0.2 0.2 {}
T {32 codes of 0.34 vdd / 63
with the driver} 6060 1160 0 0 0.2 0.2 {}
T {tail on tbias, l=60n} 6560 480 0 0 0.2 0.2 {}
T {slvt keeps the tail in
saturation at vctrl 0.25 V} 6560 650 0 0 0.2 0.2 {}
T {output fed back, unity gain} 6560 820 0 0 0.2 0.2 {}
T {l=60n mirror for gain} 6560 990 0 0 0.2 0.2 {}
T {matches N67} 6560 1160 0 0 0.2 0.2 {}
T {wire load} 2760 1330 0 0 0.2 0.2 {}
T {wire load} 2760 1500 0 0 0.2 0.2 {}
T {wire load} 2760 1670 0 0 0.2 0.2 {}
T {wire load} 3160 1160 0 0 0.2 0.2 {}
T {wire load} 3160 1330 0 0 0.2 0.2 {}
T {wire load} 3160 1500 0 0 0.2 0.2 {}
T {wire load} 3960 1330 0 0 0.2 0.2 {}
T {wire load} 4380 1330 0 0 0.2 0.2 {}
T {wire load} 4800 1330 0 0 0.2 0.2 {}
T {wire load} 5220 1330 0 0 0.2 0.2 {}
T {wire load} 5640 1330 0 0 0.2 0.2 {}
T {wire load} 6060 1330 0 0 0.2 0.2 {}
T {wire load} 3960 1500 0 0 0.2 0.2 {}
T {wire load} 4380 1500 0 0 0.2 0.2 {}
T {wire load} 4800 1500 0 0 0.2 0.2 {}
T {wire load} 5220 1500 0 0 0.2 0.2 {}
T {wire load} 5640 1500 0 0 0.2 0.2 {}
T {wire load} 6060 1500 0 0 0.2 0.2 {}
T {wire load} 6560 1330 0 0 0.2 0.2 {}
T {wire load} 6560 1500 0 0 0.2 0.2 {}
T {ladder select: presel 3 during hold} 2700 380 0 0 0.25 0.25 {}
T {ladder rails} 3100 380 0 0 0.25 0.25 {}
T {fixed legs} 3500 380 0 0 0.25 0.25 {}
T {code bits, LSB first} 3900 380 0 0 0.25 0.25 {}
T {follower of vctrl onto vpre} 6500 380 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 2700 500 0 0 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 470 0 1 {name=l201 lab=act_n}
C {lab_pin.sym} 2680 500 0 0 {name=l202 lab=ladder_on_b}
C {lab_pin.sym} 2720 530 0 1 {name=l203 lab=hold_en}
C {lab_pin.sym} 2740 500 0 1 {name=l204 lab=vss}
N 2720 500 2740 500 {lab=vss}
C {asap7/pfet.sym} 2700 670 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2720 640 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2680 670 0 0 {name=l206 lab=ladder_on_b}
C {lab_pin.sym} 2720 700 0 1 {name=l207 lab=act_n}
C {lab_pin.sym} 2740 670 0 1 {name=l208 lab=vdd}
N 2720 670 2740 670 {lab=vdd}
C {asap7/res.sym} 2700 840 0 0 {name=R11 value=\{20000*res_scale\}}
C {lab_pin.sym} 2700 810 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2700 870 0 1 {name=l210 lab=ladder_on_b}
C {asap7/nfet.sym} 2700 1010 0 0 {name=N40 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2720 980 0 1 {name=l211 lab=ladder_on_b}
C {lab_pin.sym} 2680 1010 0 0 {name=l212 lab=presel1}
C {lab_pin.sym} 2720 1040 0 1 {name=l213 lab=select_1}
C {lab_pin.sym} 2740 1010 0 1 {name=l214 lab=vss}
N 2720 1010 2740 1010 {lab=vss}
C {asap7/nfet.sym} 2700 1180 0 0 {name=N41 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2720 1150 0 1 {name=l215 lab=select_1}
C {lab_pin.sym} 2680 1180 0 0 {name=l216 lab=presel0}
C {lab_pin.sym} 2720 1210 0 1 {name=l217 lab=hold_en}
C {lab_pin.sym} 2740 1180 0 1 {name=l218 lab=vss}
N 2720 1180 2740 1180 {lab=vss}
C {asap7/pfet.sym} 3100 500 0 0 {name=N42 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3120 470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 3080 500 0 0 {name=l220 lab=ladder_on_b}
C {lab_pin.sym} 3120 530 0 1 {name=l221 lab=ladder_on}
C {lab_pin.sym} 3140 500 0 1 {name=l222 lab=vdd}
N 3120 500 3140 500 {lab=vdd}
C {asap7/nfet.sym} 3100 670 0 0 {name=N43 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3120 640 0 1 {name=l223 lab=ladder_on}
C {lab_pin.sym} 3080 670 0 0 {name=l224 lab=ladder_on_b}
C {lab_pin.sym} 3120 700 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 3140 670 0 1 {name=l226 lab=vss}
N 3120 670 3140 670 {lab=vss}
C {asap7/pfet.sym} 3100 840 0 0 {name=N44 model=pmos_rvt l=20n nfin=800}
C {lab_pin.sym} 3120 810 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3080 840 0 0 {name=l228 lab=ladder_on_b}
C {lab_pin.sym} 3120 870 0 1 {name=l229 lab=ladder_top}
C {lab_pin.sym} 3140 840 0 1 {name=l230 lab=vdd}
N 3120 840 3140 840 {lab=vdd}
C {asap7/nfet.sym} 3100 1010 0 0 {name=N45 model=nmos_rvt l=20n nfin=560}
C {lab_pin.sym} 3120 980 0 1 {name=l231 lab=ladder_bottom}
C {lab_pin.sym} 3080 1010 0 0 {name=l232 lab=ladder_on}
C {lab_pin.sym} 3120 1040 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3140 1010 0 1 {name=l234 lab=vss}
N 3120 1010 3140 1010 {lab=vss}
C {asap7/res.sym} 3500 500 0 0 {name=R12 value=\{1650*res_scale\}}
C {lab_pin.sym} 3500 470 0 1 {name=l235 lab=ladder_top}
C {lab_pin.sym} 3500 530 0 1 {name=l236 lab=vpre}
C {asap7/res.sym} 3500 670 0 0 {name=R13 value=\{1766*res_scale\}}
C {lab_pin.sym} 3500 640 0 1 {name=l237 lab=vpre}
C {lab_pin.sym} 3500 700 0 1 {name=l238 lab=ladder_bottom}
C {asap7/res.sym} 3900 500 0 0 {name=R14 value=\{50000*res_scale\}}
C {lab_pin.sym} 3900 470 0 1 {name=l239 lab=ladder_top}
C {lab_pin.sym} 3900 530 0 1 {name=l240 lab=code0_b}
C {asap7/nfet.sym} 3900 670 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3920 640 0 1 {name=l241 lab=code0_b}
C {lab_pin.sym} 3880 670 0 0 {name=l242 lab=pre0}
C {lab_pin.sym} 3920 700 0 1 {name=l243 lab=ladder_bottom}
C {lab_pin.sym} 3940 670 0 1 {name=l244 lab=vss}
N 3920 670 3940 670 {lab=vss}
C {asap7/res.sym} 3900 840 0 0 {name=R15 value=\{20000*res_scale\}}
C {lab_pin.sym} 3900 810 0 1 {name=l245 lab=ladder_top}
C {lab_pin.sym} 3900 870 0 1 {name=l246 lab=leg0}
C {asap7/nfet.sym} 3900 1010 0 0 {name=N47 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 3920 980 0 1 {name=l247 lab=leg0}
C {lab_pin.sym} 3880 1010 0 0 {name=l248 lab=code0_b}
C {lab_pin.sym} 3920 1040 0 1 {name=l249 lab=ladder_bottom}
C {lab_pin.sym} 3940 1010 0 1 {name=l250 lab=vss}
N 3920 1010 3940 1010 {lab=vss}
C {asap7/res.sym} 3900 1180 0 0 {name=R16 value=\{92593*res_scale\}}
C {lab_pin.sym} 3900 1150 0 1 {name=l251 lab=leg0}
C {lab_pin.sym} 3900 1210 0 1 {name=l252 lab=vpre}
C {asap7/res.sym} 4320 500 0 0 {name=R17 value=\{50000*res_scale\}}
C {lab_pin.sym} 4320 470 0 1 {name=l253 lab=ladder_top}
C {lab_pin.sym} 4320 530 0 1 {name=l254 lab=code1_b}
C {asap7/nfet.sym} 4320 670 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4340 640 0 1 {name=l255 lab=code1_b}
C {lab_pin.sym} 4300 670 0 0 {name=l256 lab=pre1}
C {lab_pin.sym} 4340 700 0 1 {name=l257 lab=ladder_bottom}
C {lab_pin.sym} 4360 670 0 1 {name=l258 lab=vss}
N 4340 670 4360 670 {lab=vss}
C {asap7/res.sym} 4320 840 0 0 {name=R18 value=\{10000*res_scale\}}
C {lab_pin.sym} 4320 810 0 1 {name=l259 lab=ladder_top}
C {lab_pin.sym} 4320 870 0 1 {name=l260 lab=leg1}
C {asap7/nfet.sym} 4320 1010 0 0 {name=N49 model=nmos_lvt l=20n nfin=56}
C {lab_pin.sym} 4340 980 0 1 {name=l261 lab=leg1}
C {lab_pin.sym} 4300 1010 0 0 {name=l262 lab=code1_b}
C {lab_pin.sym} 4340 1040 0 1 {name=l263 lab=ladder_bottom}
C {lab_pin.sym} 4360 1010 0 1 {name=l264 lab=vss}
N 4340 1010 4360 1010 {lab=vss}
C {asap7/res.sym} 4320 1180 0 0 {name=R19 value=\{46296*res_scale\}}
C {lab_pin.sym} 4320 1150 0 1 {name=l265 lab=leg1}
C {lab_pin.sym} 4320 1210 0 1 {name=l266 lab=vpre}
C {asap7/res.sym} 4740 500 0 0 {name=R20 value=\{50000*res_scale\}}
C {lab_pin.sym} 4740 470 0 1 {name=l267 lab=ladder_top}
C {lab_pin.sym} 4740 530 0 1 {name=l268 lab=code2_b}
C {asap7/nfet.sym} 4740 670 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4760 640 0 1 {name=l269 lab=code2_b}
C {lab_pin.sym} 4720 670 0 0 {name=l270 lab=pre2}
C {lab_pin.sym} 4760 700 0 1 {name=l271 lab=ladder_bottom}
C {lab_pin.sym} 4780 670 0 1 {name=l272 lab=vss}
N 4760 670 4780 670 {lab=vss}
C {asap7/pfet.sym} 4740 840 0 0 {name=N51 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 4760 810 0 1 {name=l273 lab=ladder_top}
C {lab_pin.sym} 4720 840 0 0 {name=l274 lab=code2_b}
C {lab_pin.sym} 4760 870 0 1 {name=l275 lab=leg2}
C {lab_pin.sym} 4780 840 0 1 {name=l276 lab=vdd}
N 4760 840 4780 840 {lab=vdd}
C {asap7/nfet.sym} 4740 1010 0 0 {name=N52 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 4760 980 0 1 {name=l277 lab=leg2}
C {lab_pin.sym} 4720 1010 0 0 {name=l278 lab=code2_b}
C {lab_pin.sym} 4760 1040 0 1 {name=l279 lab=ladder_bottom}
C {lab_pin.sym} 4780 1010 0 1 {name=l280 lab=vss}
N 4760 1010 4780 1010 {lab=vss}
C {asap7/res.sym} 4740 1180 0 0 {name=R21 value=\{25149*res_scale\}}
C {lab_pin.sym} 4740 1150 0 1 {name=l281 lab=leg2}
C {lab_pin.sym} 4740 1210 0 1 {name=l282 lab=vpre}
C {asap7/res.sym} 5160 500 0 0 {name=R22 value=\{50000*res_scale\}}
C {lab_pin.sym} 5160 470 0 1 {name=l283 lab=ladder_top}
C {lab_pin.sym} 5160 530 0 1 {name=l284 lab=code3_b}
C {asap7/nfet.sym} 5160 670 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5180 640 0 1 {name=l285 lab=code3_b}
C {lab_pin.sym} 5140 670 0 0 {name=l286 lab=pre3}
C {lab_pin.sym} 5180 700 0 1 {name=l287 lab=ladder_bottom}
C {lab_pin.sym} 5200 670 0 1 {name=l288 lab=vss}
N 5180 670 5200 670 {lab=vss}
C {asap7/pfet.sym} 5160 840 0 0 {name=N54 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 5180 810 0 1 {name=l289 lab=ladder_top}
C {lab_pin.sym} 5140 840 0 0 {name=l290 lab=code3_b}
C {lab_pin.sym} 5180 870 0 1 {name=l291 lab=leg3}
C {lab_pin.sym} 5200 840 0 1 {name=l292 lab=vdd}
N 5180 840 5200 840 {lab=vdd}
C {asap7/nfet.sym} 5160 1010 0 0 {name=N55 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 5180 980 0 1 {name=l293 lab=leg3}
C {lab_pin.sym} 5140 1010 0 0 {name=l294 lab=code3_b}
C {lab_pin.sym} 5180 1040 0 1 {name=l295 lab=ladder_bottom}
C {lab_pin.sym} 5200 1010 0 1 {name=l296 lab=vss}
N 5180 1010 5200 1010 {lab=vss}
C {asap7/res.sym} 5160 1180 0 0 {name=R23 value=\{12575*res_scale\}}
C {lab_pin.sym} 5160 1150 0 1 {name=l297 lab=leg3}
C {lab_pin.sym} 5160 1210 0 1 {name=l298 lab=vpre}
C {asap7/res.sym} 5580 500 0 0 {name=R24 value=\{50000*res_scale\}}
C {lab_pin.sym} 5580 470 0 1 {name=l299 lab=ladder_top}
C {lab_pin.sym} 5580 530 0 1 {name=l300 lab=code4_b}
C {asap7/nfet.sym} 5580 670 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 5600 640 0 1 {name=l301 lab=code4_b}
C {lab_pin.sym} 5560 670 0 0 {name=l302 lab=pre4}
C {lab_pin.sym} 5600 700 0 1 {name=l303 lab=ladder_bottom}
C {lab_pin.sym} 5620 670 0 1 {name=l304 lab=vss}
N 5600 670 5620 670 {lab=vss}
C {asap7/pfet.sym} 5580 840 0 0 {name=N57 model=pmos_lvt l=20n nfin=56}
C {lab_pin.sym} 5600 810 0 1 {name=l305 lab=ladder_top}
C {lab_pin.sym} 5560 840 0 0 {name=l306 lab=code4_b}
C {lab_pin.sym} 5600 870 0 1 {name=l307 lab=leg4}
C {lab_pin.sym} 5620 840 0 1 {name=l308 lab=vdd}
N 5600 840 5620 840 {lab=vdd}
C {asap7/nfet.sym} 5580 1010 0 0 {name=N58 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 5600 980 0 1 {name=l309 lab=leg4}
C {lab_pin.sym} 5560 1010 0 0 {name=l310 lab=code4_b}
C {lab_pin.sym} 5600 1040 0 1 {name=l311 lab=ladder_bottom}
C {lab_pin.sym} 5620 1010 0 1 {name=l312 lab=vss}
N 5600 1010 5620 1010 {lab=vss}
C {asap7/res.sym} 5580 1180 0 0 {name=R25 value=\{6287*res_scale\}}
C {lab_pin.sym} 5580 1150 0 1 {name=l313 lab=leg4}
C {lab_pin.sym} 5580 1210 0 1 {name=l314 lab=vpre}
C {asap7/res.sym} 6000 500 0 0 {name=R26 value=\{50000*res_scale\}}
C {lab_pin.sym} 6000 470 0 1 {name=l315 lab=ladder_top}
C {lab_pin.sym} 6000 530 0 1 {name=l316 lab=code5_b}
C {asap7/nfet.sym} 6000 670 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 6020 640 0 1 {name=l317 lab=code5_b}
C {lab_pin.sym} 5980 670 0 0 {name=l318 lab=pre5}
C {lab_pin.sym} 6020 700 0 1 {name=l319 lab=ladder_bottom}
C {lab_pin.sym} 6040 670 0 1 {name=l320 lab=vss}
N 6020 670 6040 670 {lab=vss}
C {asap7/pfet.sym} 6000 840 0 0 {name=N60 model=pmos_lvt l=20n nfin=112}
C {lab_pin.sym} 6020 810 0 1 {name=l321 lab=ladder_top}
C {lab_pin.sym} 5980 840 0 0 {name=l322 lab=code5_b}
C {lab_pin.sym} 6020 870 0 1 {name=l323 lab=leg5}
C {lab_pin.sym} 6040 840 0 1 {name=l324 lab=vdd}
N 6020 840 6040 840 {lab=vdd}
C {asap7/nfet.sym} 6000 1010 0 0 {name=N61 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 6020 980 0 1 {name=l325 lab=leg5}
C {lab_pin.sym} 5980 1010 0 0 {name=l326 lab=code5_b}
C {lab_pin.sym} 6020 1040 0 1 {name=l327 lab=ladder_bottom}
C {lab_pin.sym} 6040 1010 0 1 {name=l328 lab=vss}
N 6020 1010 6040 1010 {lab=vss}
C {asap7/res.sym} 6000 1180 0 0 {name=R27 value=\{3144*res_scale\}}
C {lab_pin.sym} 6000 1150 0 1 {name=l329 lab=leg5}
C {lab_pin.sym} 6000 1210 0 1 {name=l330 lab=vpre}
C {asap7/nfet.sym} 6500 500 0 0 {name=N62 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 6520 470 0 1 {name=l331 lab=follow_tail}
C {lab_pin.sym} 6480 500 0 0 {name=l332 lab=tbias}
C {lab_pin.sym} 6520 530 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 6540 500 0 1 {name=l334 lab=vss}
N 6520 500 6540 500 {lab=vss}
C {asap7/nfet.sym} 6500 670 0 0 {name=N63 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 6520 640 0 1 {name=l335 lab=follow_mirror}
C {lab_pin.sym} 6480 670 0 0 {name=l336 lab=vctrl}
C {lab_pin.sym} 6520 700 0 1 {name=l337 lab=follow_tail}
C {lab_pin.sym} 6540 670 0 1 {name=l338 lab=vss}
N 6520 670 6540 670 {lab=vss}
C {asap7/nfet.sym} 6500 840 0 0 {name=N64 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 6520 810 0 1 {name=l339 lab=vpre}
C {lab_pin.sym} 6480 840 0 0 {name=l340 lab=vpre}
C {lab_pin.sym} 6520 870 0 1 {name=l341 lab=follow_tail}
C {lab_pin.sym} 6540 840 0 1 {name=l342 lab=vss}
N 6520 840 6540 840 {lab=vss}
C {asap7/pfet.sym} 6500 1010 0 0 {name=N65 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 6520 980 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 6480 1010 0 0 {name=l344 lab=follow_mirror}
C {lab_pin.sym} 6520 1040 0 1 {name=l345 lab=follow_mirror}
C {lab_pin.sym} 6540 1010 0 1 {name=l346 lab=vdd}
N 6520 1010 6540 1010 {lab=vdd}
C {asap7/pfet.sym} 6500 1180 0 0 {name=N66 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 6520 1150 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 6480 1180 0 0 {name=l348 lab=follow_mirror}
C {lab_pin.sym} 6520 1210 0 1 {name=l349 lab=vpre}
C {lab_pin.sym} 6540 1180 0 1 {name=l350 lab=vdd}
N 6520 1180 6540 1180 {lab=vdd}
C {asap7/cap.sym} 2700 1350 0 0 {name=C30 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2700 1320 0 1 {name=l351 lab=hold_en}
C {lab_pin.sym} 2700 1380 0 1 {name=l352 lab=vss}
C {asap7/cap.sym} 2700 1520 0 0 {name=C31 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2700 1490 0 1 {name=l353 lab=ladder_on_b}
C {lab_pin.sym} 2700 1550 0 1 {name=l354 lab=vss}
C {asap7/cap.sym} 2700 1690 0 0 {name=C32 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 2700 1660 0 1 {name=l355 lab=select_1}
C {lab_pin.sym} 2700 1720 0 1 {name=l356 lab=vss}
C {asap7/cap.sym} 3100 1180 0 0 {name=C33 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3100 1150 0 1 {name=l357 lab=ladder_on}
C {lab_pin.sym} 3100 1210 0 1 {name=l358 lab=vss}
C {asap7/cap.sym} 3100 1350 0 0 {name=C34 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3100 1320 0 1 {name=l359 lab=ladder_top}
C {lab_pin.sym} 3100 1380 0 1 {name=l360 lab=vss}
C {asap7/cap.sym} 3100 1520 0 0 {name=C35 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3100 1490 0 1 {name=l361 lab=ladder_bottom}
C {lab_pin.sym} 3100 1550 0 1 {name=l362 lab=vss}
C {asap7/cap.sym} 3900 1350 0 0 {name=C36 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3900 1320 0 1 {name=l363 lab=code0_b}
C {lab_pin.sym} 3900 1380 0 1 {name=l364 lab=vss}
C {asap7/cap.sym} 4320 1350 0 0 {name=C37 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4320 1320 0 1 {name=l365 lab=code1_b}
C {lab_pin.sym} 4320 1380 0 1 {name=l366 lab=vss}
C {asap7/cap.sym} 4740 1350 0 0 {name=C38 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4740 1320 0 1 {name=l367 lab=code2_b}
C {lab_pin.sym} 4740 1380 0 1 {name=l368 lab=vss}
C {asap7/cap.sym} 5160 1350 0 0 {name=C39 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 5160 1320 0 1 {name=l369 lab=code3_b}
C {lab_pin.sym} 5160 1380 0 1 {name=l370 lab=vss}
C {asap7/cap.sym} 5580 1350 0 0 {name=C40 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 5580 1320 0 1 {name=l371 lab=code4_b}
C {lab_pin.sym} 5580 1380 0 1 {name=l372 lab=vss}
C {asap7/cap.sym} 6000 1350 0 0 {name=C41 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6000 1320 0 1 {name=l373 lab=code5_b}
C {lab_pin.sym} 6000 1380 0 1 {name=l374 lab=vss}
C {asap7/cap.sym} 3900 1520 0 0 {name=C42 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 3900 1490 0 1 {name=l375 lab=leg0}
C {lab_pin.sym} 3900 1550 0 1 {name=l376 lab=vss}
C {asap7/cap.sym} 4320 1520 0 0 {name=C43 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4320 1490 0 1 {name=l377 lab=leg1}
C {lab_pin.sym} 4320 1550 0 1 {name=l378 lab=vss}
C {asap7/cap.sym} 4740 1520 0 0 {name=C44 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 4740 1490 0 1 {name=l379 lab=leg2}
C {lab_pin.sym} 4740 1550 0 1 {name=l380 lab=vss}
C {asap7/cap.sym} 5160 1520 0 0 {name=C45 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 5160 1490 0 1 {name=l381 lab=leg3}
C {lab_pin.sym} 5160 1550 0 1 {name=l382 lab=vss}
C {asap7/cap.sym} 5580 1520 0 0 {name=C46 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 5580 1490 0 1 {name=l383 lab=leg4}
C {lab_pin.sym} 5580 1550 0 1 {name=l384 lab=vss}
C {asap7/cap.sym} 6000 1520 0 0 {name=C47 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6000 1490 0 1 {name=l385 lab=leg5}
C {lab_pin.sym} 6000 1550 0 1 {name=l386 lab=vss}
C {asap7/cap.sym} 6500 1350 0 0 {name=C48 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6500 1320 0 1 {name=l387 lab=follow_tail}
C {lab_pin.sym} 6500 1380 0 1 {name=l388 lab=vss}
C {asap7/cap.sym} 6500 1520 0 0 {name=C49 value=\{0.15f*wire_scale\}}
C {lab_pin.sym} 6500 1490 0 1 {name=l389 lab=follow_mirror}
C {lab_pin.sym} 6500 1550 0 1 {name=l390 lab=vss}
C {ipin.sym} -160 1200 0 0 {name=p12 lab=pre5}
C {ipin.sym} -160 1240 0 0 {name=p13 lab=pre4}
C {ipin.sym} -160 1280 0 0 {name=p14 lab=pre3}
C {ipin.sym} -160 1320 0 0 {name=p15 lab=pre2}
C {ipin.sym} -160 1360 0 0 {name=p16 lab=pre1}
C {ipin.sym} -160 1400 0 0 {name=p17 lab=pre0}
C {ipin.sym} -160 1460 0 0 {name=p18 lab=vctrl}
C {lab_pin.sym} 120 730 0 1 {name=l199 lab=hold_en}
