v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -350 -800 0 0 0.2 0.2 {}
T {drives three small gates} 60 -845 0 0 0.2 0.2 {}
T {minimum size} 510 -845 0 0 0.2 0.2 {}
T {vdd fraction for V/R} -350 -560 0 0 0.2 0.2 {}
T {vdd/2, so the pump reference follows vdd} 60 -605 0 0 0.2 0.2 {}
T {400k keeps the divider under 1 uA} 510 -605 0 0 0.2 0.2 {}
T {footer, its drop is under 0.1 % of vdd} 960 -605 0 0 0.2 0.2 {}
T {amplifier tail} -350 -320 0 0 0.2 0.2 {}
T {tail supply switch} 60 -365 0 0 0.2 0.2 {}
T {tail current from vdd, so the reference has no zero-current state} 510 -365 0 0 0.2 0.2 {}
T {tail diode} 960 -365 0 0 0.2 0.2 {}
T {about 5 uA at tt, slews the mirror gate in about 20 ns} 1410 -365 0 0 0.2 0.2 {}
T {holds the tail off while en is low} 1860 -365 0 0 0.2 0.2 {}
T {amplifier} -350 -80 0 0 0.2 0.2 {}
T {vx goes on the diode side for negative feedback} 60 -125 0 0 0.2 0.2 {}
T {l=40n pair for lower offset} 510 -125 0 0 0.2 0.2 {}
T {mirror load} 960 -125 0 0 0.2 0.2 {}
T {matches N10} 1410 -125 0 0 0.2 0.2 {}
T {dominant pole, and it ties the mirror gate to vdd at high frequency} 1860 -125 0 0 0.2 0.2 {}
T {pulls the mirror gate to vdd while en is low} 2310 -125 0 0 0.2 0.2 {}
T {reference and mirrors} -350 160 0 0 0.2 0.2 {}
T {reference pfet, its drain at vdd/2 sits near the port voltage} 60 115 0 0 0.2 0.2 {}
T {70k gives 5 uA at vdd/2, same kind as the filter resistor} 510 115 0 0 0.2 0.2 {}
T {1:1 with N13} 960 115 0 0 0.2 0.2 {}
T {1:1 with N13} 1410 115 0 0 0.2 0.2 {}
T {1:1 with N13} 1860 115 0 0 0.2 0.2 {}
T {1:1 with N13} 2310 115 0 0 0.2 0.2 {}
T {preset decode} -350 400 0 0 0.2 0.2 {}
T {act_n = hold nand en} 60 355 0 0 0.2 0.2 {}
T {minimum size logic} 510 355 0 0 0.2 0.2 {}
T {drives N34 slowly, which is fine} 960 355 0 0 0.2 0.2 {}
T {minimum size logic} 1410 355 0 0 0.2 0.2 {}
T {act, minimum size} 1860 355 0 0 0.2 0.2 {}
T {minimum size logic} 2310 355 0 0 0.2 0.2 {}
T {upper leg B is off only for code 00} 60 595 0 0 0.2 0.2 {}
T {minimum size logic} 510 595 0 0 0.2 0.2 {}
T {minimum size logic} 960 595 0 0 0.2 0.2 {}
T {minimum size logic} 1410 595 0 0 0.2 0.2 {}
T {minimum size logic} 1860 595 0 0 0.2 0.2 {}
T {minimum size logic} 2310 595 0 0 0.2 0.2 {}
T {lower leg B is on unless presel1} 60 835 0 0 0.2 0.2 {}
T {minimum size logic} 510 835 0 0 0.2 0.2 {}
T {minimum size logic} 960 835 0 0 0.2 0.2 {}
T {minimum size logic} 1410 835 0 0 0.2 0.2 {}
T {preset legs} -350 1120 0 0 0.2 0.2 {}
T {rail switches get full gate drive, about 10 % of each leg} 60 1075 0 0 0.2 0.2 {}
T {leg values allow for the switch, so the fractions hold at tt} 510 1075 0 0 0.2 0.2 {}
T {fins scaled with the leg conductance} 960 1075 0 0 0.2 0.2 {}
T {leg B is 27/16 of leg A} 1410 1075 0 0 0.2 0.2 {}
T {mirror image of the upper legs} 60 1315 0 0 0.2 0.2 {}
T {rvt keeps the off leakage low at 125 C} 510 1315 0 0 0.2 0.2 {}
T {same as R6} 960 1315 0 0 0.2 0.2 {}
T {fins scaled with the leg conductance} 1410 1315 0 0 0.2 0.2 {}
T {keeper} -350 1600 0 0 0.2 0.2 {}
T {keeps vpre near vdd/2 while hold is low, so the open filter switches barely leak} 60 1555 0 0 0.2 0.2 {}
T {0.9 uA, enough against the leg switch leakage} 510 1555 0 0 0.2 0.2 {}
T {keeper off while en is low} 960 1555 0 0 0.2 0.2 {}
T {wire loads} -350 1840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -800 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -770 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -830 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 450 -800 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 470 -830 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 430 -800 0 0 {name=l6 lab=en}
C {lab_pin.sym} 470 -770 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 470 -800 0 0 {name=l8 lab=vss}
C {asap7/res.sym} 0 -560 0 0 {name=R1 value="\{400k*res_scale\}"}
C {lab_pin.sym} 0 -590 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -530 0 0 {name=l10 lab=vref}
C {asap7/res.sym} 450 -560 0 0 {name=R2 value="\{400k*res_scale\}"}
C {lab_pin.sym} 450 -590 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 450 -530 0 0 {name=l12 lab=dfoot}
C {asap7/nfet.sym} 900 -560 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -590 0 0 {name=l13 lab=dfoot}
C {lab_pin.sym} 880 -560 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -530 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 -560 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 0 -320 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -290 0 0 {name=l17 lab=tsup}
C {lab_pin.sym} -20 -320 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 -350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l20 lab=vdd}
C {asap7/res.sym} 450 -320 0 0 {name=R3 value="\{50k*res_scale\}"}
C {lab_pin.sym} 450 -350 0 0 {name=l21 lab=tsup}
C {lab_pin.sym} 450 -290 0 0 {name=l22 lab=tbias}
C {asap7/nfet.sym} 900 -320 0 0 {name=N5 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 920 -350 0 0 {name=l23 lab=tbias}
C {lab_pin.sym} 880 -320 0 0 {name=l24 lab=tbias}
C {lab_pin.sym} 920 -290 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 920 -320 0 0 {name=l26 lab=vss}
C {asap7/nfet.sym} 1350 -320 0 0 {name=N6 model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1370 -350 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1330 -320 0 0 {name=l28 lab=tbias}
C {lab_pin.sym} 1370 -290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1370 -320 0 0 {name=l30 lab=vss}
C {asap7/nfet.sym} 1800 -320 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -350 0 0 {name=l31 lab=tbias}
C {lab_pin.sym} 1780 -320 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1820 -290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1820 -320 0 0 {name=l34 lab=vss}
C {asap7/nfet.sym} 0 -80 0 0 {name=N8 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 -110 0 0 {name=l35 lab=amp1}
C {lab_pin.sym} -20 -80 0 0 {name=l36 lab=vx}
C {lab_pin.sym} 20 -50 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 20 -80 0 0 {name=l38 lab=vss}
C {asap7/nfet.sym} 450 -80 0 0 {name=N9 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 470 -110 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 430 -80 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 470 -50 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 470 -80 0 0 {name=l42 lab=vss}
C {asap7/pfet.sym} 900 -80 0 0 {name=N10 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 920 -50 0 0 {name=l43 lab=amp1}
C {lab_pin.sym} 880 -80 0 0 {name=l44 lab=amp1}
C {lab_pin.sym} 920 -110 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 -80 0 0 {name=l46 lab=vdd}
C {asap7/pfet.sym} 1350 -80 0 0 {name=N11 model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 1370 -50 0 0 {name=l47 lab=pgate}
C {lab_pin.sym} 1330 -80 0 0 {name=l48 lab=amp1}
C {lab_pin.sym} 1370 -110 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1370 -80 0 0 {name=l50 lab=vdd}
C {asap7/cap.sym} 1800 -80 0 0 {name=C1 value="\{0.15p*cap_scale\}"}
C {lab_pin.sym} 1800 -110 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1800 -50 0 0 {name=l52 lab=pgate}
C {asap7/pfet.sym} 2250 -80 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2270 -50 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 2230 -80 0 0 {name=l54 lab=en}
C {lab_pin.sym} 2270 -110 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2270 -80 0 0 {name=l56 lab=vdd}
C {asap7/pfet.sym} 0 160 0 0 {name=N13 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 190 0 0 {name=l57 lab=vx}
C {lab_pin.sym} -20 160 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 20 130 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l60 lab=vdd}
C {asap7/res.sym} 450 160 0 0 {name=R4 value="\{70k*res_scale\}"}
C {lab_pin.sym} 450 130 0 0 {name=l61 lab=vx}
C {lab_pin.sym} 450 190 0 0 {name=l62 lab=vss}
C {asap7/pfet.sym} 900 160 0 0 {name=N14 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 920 190 0 0 {name=l63 lab=ibias_cp}
C {lab_pin.sym} 880 160 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 920 130 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 920 160 0 0 {name=l66 lab=vdd}
C {asap7/pfet.sym} 1350 160 0 0 {name=N15 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1370 190 0 0 {name=l67 lab=ibias_amp}
C {lab_pin.sym} 1330 160 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 1370 130 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1370 160 0 0 {name=l70 lab=vdd}
C {asap7/pfet.sym} 1800 160 0 0 {name=N16 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1820 190 0 0 {name=l71 lab=ibias_reg}
C {lab_pin.sym} 1780 160 0 0 {name=l72 lab=pgate}
C {lab_pin.sym} 1820 130 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 160 0 0 {name=l74 lab=vdd}
C {asap7/pfet.sym} 2250 160 0 0 {name=N17 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2270 190 0 0 {name=l75 lab=ibleed}
C {lab_pin.sym} 2230 160 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 2270 130 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2270 160 0 0 {name=l78 lab=vdd}
C {asap7/pfet.sym} 0 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 430 0 0 {name=l79 lab=act_n}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=hold}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l82 lab=vdd}
C {asap7/pfet.sym} 450 400 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 470 430 0 0 {name=l83 lab=act_n}
C {lab_pin.sym} 430 400 0 0 {name=l84 lab=en}
C {lab_pin.sym} 470 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 470 400 0 0 {name=l86 lab=vdd}
C {asap7/nfet.sym} 900 400 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l87 lab=act_n}
C {lab_pin.sym} 880 400 0 0 {name=l88 lab=hold}
C {lab_pin.sym} 920 430 0 0 {name=l89 lab=nand_m}
C {lab_pin.sym} 920 400 0 0 {name=l90 lab=vss}
C {asap7/nfet.sym} 1350 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1370 370 0 0 {name=l91 lab=nand_m}
C {lab_pin.sym} 1330 400 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1370 430 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1370 400 0 0 {name=l94 lab=vss}
C {asap7/pfet.sym} 1800 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 430 0 0 {name=l95 lab=act}
C {lab_pin.sym} 1780 400 0 0 {name=l96 lab=act_n}
C {lab_pin.sym} 1820 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l98 lab=vdd}
C {asap7/nfet.sym} 2250 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2270 370 0 0 {name=l99 lab=act}
C {lab_pin.sym} 2230 400 0 0 {name=l100 lab=act_n}
C {lab_pin.sym} 2270 430 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2270 400 0 0 {name=l102 lab=vss}
C {asap7/pfet.sym} 0 640 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 0 {name=l103 lab=tb_gate}
C {lab_pin.sym} -20 640 0 0 {name=l104 lab=act}
C {lab_pin.sym} 20 610 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l106 lab=vdd}
C {asap7/pfet.sym} 450 640 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 470 670 0 0 {name=l107 lab=oai_p}
C {lab_pin.sym} 430 640 0 0 {name=l108 lab=presel1}
C {lab_pin.sym} 470 610 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 470 640 0 0 {name=l110 lab=vdd}
C {asap7/pfet.sym} 900 640 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 670 0 0 {name=l111 lab=tb_gate}
C {lab_pin.sym} 880 640 0 0 {name=l112 lab=presel0}
C {lab_pin.sym} 920 610 0 0 {name=l113 lab=oai_p}
C {lab_pin.sym} 920 640 0 0 {name=l114 lab=vdd}
C {asap7/nfet.sym} 1350 640 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1370 610 0 0 {name=l115 lab=tb_gate}
C {lab_pin.sym} 1330 640 0 0 {name=l116 lab=act}
C {lab_pin.sym} 1370 670 0 0 {name=l117 lab=oai_n}
C {lab_pin.sym} 1370 640 0 0 {name=l118 lab=vss}
C {asap7/nfet.sym} 1800 640 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 610 0 0 {name=l119 lab=oai_n}
C {lab_pin.sym} 1780 640 0 0 {name=l120 lab=presel1}
C {lab_pin.sym} 1820 670 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1820 640 0 0 {name=l122 lab=vss}
C {asap7/nfet.sym} 2250 640 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2270 610 0 0 {name=l123 lab=oai_n}
C {lab_pin.sym} 2230 640 0 0 {name=l124 lab=presel0}
C {lab_pin.sym} 2270 670 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2270 640 0 0 {name=l126 lab=vss}
C {asap7/pfet.sym} 0 880 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 910 0 0 {name=l127 lab=nor_p}
C {lab_pin.sym} -20 880 0 0 {name=l128 lab=act_n}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l130 lab=vdd}
C {asap7/pfet.sym} 450 880 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 470 910 0 0 {name=l131 lab=bb_gate}
C {lab_pin.sym} 430 880 0 0 {name=l132 lab=presel1}
C {lab_pin.sym} 470 850 0 0 {name=l133 lab=nor_p}
C {lab_pin.sym} 470 880 0 0 {name=l134 lab=vdd}
C {asap7/nfet.sym} 900 880 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 850 0 0 {name=l135 lab=bb_gate}
C {lab_pin.sym} 880 880 0 0 {name=l136 lab=act_n}
C {lab_pin.sym} 920 910 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 920 880 0 0 {name=l138 lab=vss}
C {asap7/nfet.sym} 1350 880 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1370 850 0 0 {name=l139 lab=bb_gate}
C {lab_pin.sym} 1330 880 0 0 {name=l140 lab=presel1}
C {lab_pin.sym} 1370 910 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1370 880 0 0 {name=l142 lab=vss}
C {asap7/pfet.sym} 0 1120 0 0 {name=N34 model=pmos_rvt l=20n nfin=108}
C {lab_pin.sym} 20 1150 0 0 {name=l143 lab=ta}
C {lab_pin.sym} -20 1120 0 0 {name=l144 lab=act_n}
C {lab_pin.sym} 20 1090 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l146 lab=vdd}
C {asap7/res.sym} 450 1120 0 0 {name=R5 value="\{1090*res_scale\}"}
C {lab_pin.sym} 450 1090 0 0 {name=l147 lab=ta}
C {lab_pin.sym} 450 1150 0 0 {name=l148 lab=vpre}
C {asap7/pfet.sym} 900 1120 0 0 {name=N35 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 920 1150 0 0 {name=l149 lab=tb}
C {lab_pin.sym} 880 1120 0 0 {name=l150 lab=tb_gate}
C {lab_pin.sym} 920 1090 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 920 1120 0 0 {name=l152 lab=vdd}
C {asap7/res.sym} 1350 1120 0 0 {name=R6 value="\{1840*res_scale\}"}
C {lab_pin.sym} 1350 1090 0 0 {name=l153 lab=tb}
C {lab_pin.sym} 1350 1150 0 0 {name=l154 lab=vpre}
C {asap7/res.sym} 0 1360 0 0 {name=R7 value="\{1084*res_scale\}"}
C {lab_pin.sym} 0 1330 0 0 {name=l155 lab=vpre}
C {lab_pin.sym} 0 1390 0 0 {name=l156 lab=ba}
C {asap7/nfet.sym} 450 1360 0 0 {name=N36 model=nmos_rvt l=20n nfin=72}
C {lab_pin.sym} 470 1330 0 0 {name=l157 lab=ba}
C {lab_pin.sym} 430 1360 0 0 {name=l158 lab=act}
C {lab_pin.sym} 470 1390 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 470 1360 0 0 {name=l160 lab=vss}
C {asap7/res.sym} 900 1360 0 0 {name=R8 value="\{1834*res_scale\}"}
C {lab_pin.sym} 900 1330 0 0 {name=l161 lab=vpre}
C {lab_pin.sym} 900 1390 0 0 {name=l162 lab=bb}
C {asap7/nfet.sym} 1350 1360 0 0 {name=N37 model=nmos_rvt l=20n nfin=44}
C {lab_pin.sym} 1370 1330 0 0 {name=l163 lab=bb}
C {lab_pin.sym} 1330 1360 0 0 {name=l164 lab=bb_gate}
C {lab_pin.sym} 1370 1390 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1370 1360 0 0 {name=l166 lab=vss}
C {asap7/res.sym} 0 1600 0 0 {name=R9 value="\{400k*res_scale\}"}
C {lab_pin.sym} 0 1570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l168 lab=vpre}
C {asap7/res.sym} 450 1600 0 0 {name=R10 value="\{400k*res_scale\}"}
C {lab_pin.sym} 450 1570 0 0 {name=l169 lab=vpre}
C {lab_pin.sym} 450 1630 0 0 {name=l170 lab=kfoot}
C {asap7/nfet.sym} 900 1600 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1570 0 0 {name=l171 lab=kfoot}
C {lab_pin.sym} 880 1600 0 0 {name=l172 lab=en}
C {lab_pin.sym} 920 1630 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l174 lab=vss}
C {asap7/cap.sym} 0 1990 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 1960 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 0 2020 0 0 {name=l176 lab=vss}
C {asap7/cap.sym} 150 1990 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 150 1960 0 0 {name=l177 lab=vref}
C {lab_pin.sym} 150 2020 0 0 {name=l178 lab=vss}
C {asap7/cap.sym} 300 1990 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 300 1960 0 0 {name=l179 lab=dfoot}
C {lab_pin.sym} 300 2020 0 0 {name=l180 lab=vss}
C {asap7/cap.sym} 450 1990 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 450 1960 0 0 {name=l181 lab=tsup}
C {lab_pin.sym} 450 2020 0 0 {name=l182 lab=vss}
C {asap7/cap.sym} 600 1990 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 1960 0 0 {name=l183 lab=tbias}
C {lab_pin.sym} 600 2020 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 750 1990 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 750 1960 0 0 {name=l185 lab=tail}
C {lab_pin.sym} 750 2020 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 900 1990 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 900 1960 0 0 {name=l187 lab=amp1}
C {lab_pin.sym} 900 2020 0 0 {name=l188 lab=vss}
C {asap7/cap.sym} 1050 1990 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1050 1960 0 0 {name=l189 lab=pgate}
C {lab_pin.sym} 1050 2020 0 0 {name=l190 lab=vss}
C {asap7/cap.sym} 0 2140 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2110 0 0 {name=l191 lab=vx}
C {lab_pin.sym} 0 2170 0 0 {name=l192 lab=vss}
C {asap7/cap.sym} 150 2140 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 150 2110 0 0 {name=l193 lab=act_n}
C {lab_pin.sym} 150 2170 0 0 {name=l194 lab=vss}
C {asap7/cap.sym} 300 2140 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 300 2110 0 0 {name=l195 lab=nand_m}
C {lab_pin.sym} 300 2170 0 0 {name=l196 lab=vss}
C {asap7/cap.sym} 450 2140 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 450 2110 0 0 {name=l197 lab=act}
C {lab_pin.sym} 450 2170 0 0 {name=l198 lab=vss}
C {asap7/cap.sym} 600 2140 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 2110 0 0 {name=l199 lab=tb_gate}
C {lab_pin.sym} 600 2170 0 0 {name=l200 lab=vss}
C {asap7/cap.sym} 750 2140 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 750 2110 0 0 {name=l201 lab=oai_p}
C {lab_pin.sym} 750 2170 0 0 {name=l202 lab=vss}
C {asap7/cap.sym} 900 2140 0 0 {name=C16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 900 2110 0 0 {name=l203 lab=oai_n}
C {lab_pin.sym} 900 2170 0 0 {name=l204 lab=vss}
C {asap7/cap.sym} 1050 2140 0 0 {name=C17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1050 2110 0 0 {name=l205 lab=nor_p}
C {lab_pin.sym} 1050 2170 0 0 {name=l206 lab=vss}
C {asap7/cap.sym} 0 2290 0 0 {name=C18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2260 0 0 {name=l207 lab=bb_gate}
C {lab_pin.sym} 0 2320 0 0 {name=l208 lab=vss}
C {asap7/cap.sym} 150 2290 0 0 {name=C19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 150 2260 0 0 {name=l209 lab=ta}
C {lab_pin.sym} 150 2320 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 300 2290 0 0 {name=C20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 300 2260 0 0 {name=l211 lab=tb}
C {lab_pin.sym} 300 2320 0 0 {name=l212 lab=vss}
C {asap7/cap.sym} 450 2290 0 0 {name=C21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 450 2260 0 0 {name=l213 lab=ba}
C {lab_pin.sym} 450 2320 0 0 {name=l214 lab=vss}
C {asap7/cap.sym} 600 2290 0 0 {name=C22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 600 2260 0 0 {name=l215 lab=bb}
C {lab_pin.sym} 600 2320 0 0 {name=l216 lab=vss}
C {asap7/cap.sym} 750 2290 0 0 {name=C23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 750 2260 0 0 {name=l217 lab=kfoot}
C {lab_pin.sym} 750 2320 0 0 {name=l218 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=presel1}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=presel0}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ibias_cp}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ibias_reg}
C {opin.sym} -400 -80 0 0 {name=p7 lab=ibias_amp}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ibleed}
C {opin.sym} -400 -40 0 0 {name=p9 lab=vpre}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
