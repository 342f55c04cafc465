v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 40 0 0 {name=p2 lab=vreg}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibleed}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=NPEN model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {static, minimum} 60 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=NNEN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {static, minimum} 60 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=NNOFF model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {shorts the tail bias while disabled} 60 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=NPOFF model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 630 0 0 {name=l13 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} -20 600 0 1 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {holds the pass device off while disabled} 60 560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NNBIAS model=nmos_rvt l=60n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 800 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 uA diode, holds the port near 0.41 V} 60 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=NNTAIL model=nmos_rvt l=60n nfin=48}
C {lab_pin.sym} 20 970 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1030 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 sig_type=std_logic lab=vss}
T {120 uA tail from a 1:24 mirror} 60 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=NNFB model=nmos_slvt l=20n nfin=144}
C {lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1200 0 1 {name=l26 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 20 1230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {slvt and wide, so the tail stays near 0.1 V at vctrl 0.25 V} 60 1160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=NNCTRL model=nmos_slvt l=20n nfin=144}
C {lab_pin.sym} 20 1370 0 0 {name=l29 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} -20 1400 0 1 {name=l30 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1430 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {matches the feedback side} 60 1360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=NPMIR model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1630 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 1600 0 1 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1570 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {wide slvt, so the mirror node sits near the pass gate at the lock points and the offset from finite gain stays small} 60 1560 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=NPOUT model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 1830 0 0 {name=l37 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} -20 1800 0 1 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1770 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {matches the diode, slvt like it} 60 1760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2000 0 0 {name=NPPASS model=pmos_slvt l=20n nfin=720}
C {lab_pin.sym} 20 2030 0 0 {name=l41 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 2000 0 1 {name=l42 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 20 1970 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {3.2 mA into vreg 0.56 V from vdd 0.70 V} 60 1960 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 2200 0 0 {name=RGATE value="\{5k*res_scale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2230 0 0 {name=l46 sig_type=std_logic lab=gate_damp}
T {cuts the amplifier gain above 80 MHz, which holds the crossover under the pass-gate pole at high current} 60 2160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 600 0 0 0 {name=CGATE value="\{0.4p*cap_scale\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l47 sig_type=std_logic lab=gate_damp}
C {lab_pin.sym} 600 30 0 0 {name=l48 sig_type=std_logic lab=pass_gate}
T {keeps the full gain and no offset at DC, 2 ns with RGATE} 660 -40 0 0 0.2 0.2 {}
C {asap7/res.sym} 600 200 0 0 {name=RTOP value="\{10k*res_scale\}"}
C {lab_pin.sym} 600 170 0 0 {name=l49 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 600 230 0 0 {name=l50 sig_type=std_logic lab=feedback}
T {with RBOTTOM sets vreg = 1.25 vctrl} 660 160 0 0 0.2 0.2 {}
C {asap7/res.sym} 600 400 0 0 {name=RBOTTOM value="\{40k*res_scale\}"}
C {lab_pin.sym} 600 370 0 0 {name=l51 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 600 430 0 0 {name=l52 sig_type=std_logic lab=vss}
T {10 uA at vreg 0.5 V} 660 360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 600 600 0 0 {name=CREG value="\{80p*cap_scale\}"}
C {lab_pin.sym} 600 570 0 0 {name=l53 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 600 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {dominant pole, carries the rejection above the loop bandwidth} 660 560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 800 0 0 {name=NNBLD model=nmos_rvt l=60n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l55 sig_type=std_logic lab=ibleed}
C {lab_pin.sym} 580 800 0 1 {name=l56 sig_type=std_logic lab=ibleed}
C {lab_pin.sym} 620 830 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l58 sig_type=std_logic lab=vss}
T {5 uA diode, same as the tail bias} 660 760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1000 0 0 {name=NPB4A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1030 0 0 {name=l59 sig_type=std_logic lab=bleed4_nor}
C {lab_pin.sym} 580 1000 0 1 {name=l60 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 620 970 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 660 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 1200 0 0 {name=NPB4B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 1230 0 0 {name=l63 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 580 1200 0 1 {name=l64 sig_type=std_logic lab=band2}
C {lab_pin.sym} 620 1170 0 0 {name=l65 sig_type=std_logic lab=bleed4_nor}
C {lab_pin.sym} 620 1200 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 660 1160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1400 0 0 {name=NNB4A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1370 0 0 {name=l67 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 580 1400 0 1 {name=l68 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 620 1430 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l70 sig_type=std_logic lab=vss}
T {static, minimum} 660 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1600 0 0 {name=NNB4B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1570 0 0 {name=l71 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 580 1600 0 1 {name=l72 sig_type=std_logic lab=band2}
C {lab_pin.sym} 620 1630 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {static, minimum} 660 1560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 1800 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 1770 0 0 {name=l75 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 580 1800 0 1 {name=l76 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 620 1830 0 0 {name=l77 sig_type=std_logic lab=bleed4_sink}
C {lab_pin.sym} 620 1800 0 0 {name=l78 sig_type=std_logic lab=vss}
T {switch, a few mV drop at its current} 660 1760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 2000 0 0 {name=NNM4 model=nmos_rvt l=60n nfin=160}
C {lab_pin.sym} 620 1970 0 0 {name=l79 sig_type=std_logic lab=bleed4_sink}
C {lab_pin.sym} 580 2000 0 1 {name=l80 sig_type=std_logic lab=ibleed}
C {lab_pin.sym} 620 2030 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l82 sig_type=std_logic lab=vss}
T {400 uA while band2 is low, evens the pass current over the bands} 660 1960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 2200 0 0 {name=NPB2A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 2230 0 0 {name=l83 sig_type=std_logic lab=bleed2_nor}
C {lab_pin.sym} 580 2200 0 1 {name=l84 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 620 2170 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2200 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 660 2160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=NPB2B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 30 0 0 {name=l87 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 1180 0 0 1 {name=l88 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1220 -30 0 0 {name=l89 sig_type=std_logic lab=bleed2_nor}
C {lab_pin.sym} 1220 0 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 1260 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=NNB2A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l91 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 1180 200 0 1 {name=l92 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1220 230 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {static, minimum} 1260 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=NNB2B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l95 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 1180 400 0 1 {name=l96 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1220 430 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l98 sig_type=std_logic lab=vss}
T {static, minimum} 1260 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 570 0 0 {name=l99 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 600 0 1 {name=l100 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 1220 630 0 0 {name=l101 sig_type=std_logic lab=bleed2_sink}
C {lab_pin.sym} 1220 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {switch, a few mV drop at its current} 1260 560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 800 0 0 {name=NNM2 model=nmos_rvt l=60n nfin=80}
C {lab_pin.sym} 1220 770 0 0 {name=l103 sig_type=std_logic lab=bleed2_sink}
C {lab_pin.sym} 1180 800 0 1 {name=l104 sig_type=std_logic lab=ibleed}
C {lab_pin.sym} 1220 830 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l106 sig_type=std_logic lab=vss}
T {200 uA while band1 is low, evens the pass current over the bands} 1260 760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1000 0 0 {name=NPB1A model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 1030 0 0 {name=l107 sig_type=std_logic lab=bleed1_nor}
C {lab_pin.sym} 1180 1000 0 1 {name=l108 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1220 970 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 1260 960 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1200 0 0 {name=NPB1B model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 1180 1200 0 1 {name=l112 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 sig_type=std_logic lab=bleed1_nor}
C {lab_pin.sym} 1220 1200 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {nor pull-up, two in series} 1260 1160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1400 0 0 {name=NNB1A model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l115 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 1180 1400 0 1 {name=l116 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1220 1430 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l118 sig_type=std_logic lab=vss}
T {static, minimum} 1260 1360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1600 0 0 {name=NNB1B model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1570 0 0 {name=l119 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 1180 1600 0 1 {name=l120 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1220 1630 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l122 sig_type=std_logic lab=vss}
T {static, minimum} 1260 1560 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1800 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1770 0 0 {name=l123 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 1800 0 1 {name=l124 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 1220 1830 0 0 {name=l125 sig_type=std_logic lab=bleed1_sink}
C {lab_pin.sym} 1220 1800 0 0 {name=l126 sig_type=std_logic lab=vss}
T {switch, a few mV drop at its current} 1260 1760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 2000 0 0 {name=NNM1 model=nmos_rvt l=60n nfin=40}
C {lab_pin.sym} 1220 1970 0 0 {name=l127 sig_type=std_logic lab=bleed1_sink}
C {lab_pin.sym} 1180 2000 0 1 {name=l128 sig_type=std_logic lab=ibleed}
C {lab_pin.sym} 1220 2030 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {100 uA while band0 is low, evens the pass current over the bands} 1260 1960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1200 2200 0 0 {name=CW1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l131 sig_type=std_logic lab=en_bar}
C {lab_pin.sym} 1200 2230 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire load estimate} 1260 2160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 0 0 0 {name=CW2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=l133 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1800 30 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 -40 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 200 0 0 {name=CW3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 170 0 0 {name=l135 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1800 230 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 400 0 0 {name=CW4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 370 0 0 {name=l137 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1800 430 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 600 0 0 {name=CW5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 570 0 0 {name=l139 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1800 630 0 0 {name=l140 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 800 0 0 {name=CW6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 770 0 0 {name=l141 sig_type=std_logic lab=gate_damp}
C {lab_pin.sym} 1800 830 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 760 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 1000 0 0 {name=CW7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 970 0 0 {name=l143 sig_type=std_logic lab=bleed4_nor}
C {lab_pin.sym} 1800 1030 0 0 {name=l144 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 1200 0 0 {name=CW8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 1170 0 0 {name=l145 sig_type=std_logic lab=bleed4_on}
C {lab_pin.sym} 1800 1230 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 1160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 1400 0 0 {name=CW9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 1370 0 0 {name=l147 sig_type=std_logic lab=bleed4_sink}
C {lab_pin.sym} 1800 1430 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 1360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 1600 0 0 {name=CW10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 1570 0 0 {name=l149 sig_type=std_logic lab=bleed2_nor}
C {lab_pin.sym} 1800 1630 0 0 {name=l150 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 1560 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 1800 0 0 {name=CW11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 1770 0 0 {name=l151 sig_type=std_logic lab=bleed2_on}
C {lab_pin.sym} 1800 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 1760 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 2000 0 0 {name=CW12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 1970 0 0 {name=l153 sig_type=std_logic lab=bleed2_sink}
C {lab_pin.sym} 1800 2030 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 1960 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1800 2200 0 0 {name=CW13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1800 2170 0 0 {name=l155 sig_type=std_logic lab=bleed1_nor}
C {lab_pin.sym} 1800 2230 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire load estimate} 1860 2160 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2400 0 0 0 {name=CW14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 -30 0 0 {name=l157 sig_type=std_logic lab=bleed1_on}
C {lab_pin.sym} 2400 30 0 0 {name=l158 sig_type=std_logic lab=vss}
T {wire load estimate} 2460 -40 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2400 200 0 0 {name=CW15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 2400 170 0 0 {name=l159 sig_type=std_logic lab=bleed1_sink}
C {lab_pin.sym} 2400 230 0 0 {name=l160 sig_type=std_logic lab=vss}
T {wire load estimate} 2460 160 0 0 0.2 0.2 {}
