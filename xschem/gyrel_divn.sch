v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire load on every internal net} 0 2880 0 0 0.2 0.2 {}
T {Shift register of four inverting TSPC flops. The first input stage computes (ratio4 | stage2 | sel2 & stage1) & (tap1 & ~stage1 | tap3 & ~stage3), which leaves one cycle of M = sel + 4 states} 0 -200 0 0 0.3 0.3 {}
T {feedback gate, two in series} 40 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NG1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ff0_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ratio4}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gate_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {feedback gate, two in series} 400 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 0 0 0 {name=NG2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=ff0_a}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=stage2}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=gate_mid}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {feedback gate, two in series} 760 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 0 0 0 {name=NG3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=ff0_a}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sel2}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=gate_wide}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {feedback gate, two in series} 1120 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 0 0 0 {name=NG4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=gate_wide}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=gate_mid}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {feedback gate, two in series} 1480 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 0 0 0 {name=NG5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=gate_mid}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=tap1}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=gate_tap1}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {feedback gate, two in series} 1840 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=NG6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=gate_tap1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=stage1_b}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {feedback gate, two in series} 40 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=NG7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=gate_mid}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=tap3}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=gate_tap3}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {feedback gate, two in series} 400 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 220 0 0 {name=NG8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=gate_tap3}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=stage3_b}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=vss}
T {feedback gate, up to four PMOS in series} 760 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 220 0 0 {name=NH1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=gate_up1}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=ratio4}
C {lab_pin.sym} 740 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vdd}
T {feedback gate, up to four PMOS in series} 1120 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 220 0 0 {name=NH2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1100 250 0 0 {name=l37 lab=gate_up2}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=stage2}
C {lab_pin.sym} 1100 190 0 0 {name=l39 lab=gate_up1}
C {lab_pin.sym} 1100 220 0 0 {name=l40 lab=vdd}
T {feedback gate, up to four PMOS in series} 1480 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 220 0 0 {name=NH3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1460 250 0 0 {name=l41 lab=gate_clock}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 1460 190 0 0 {name=l43 lab=gate_up2}
C {lab_pin.sym} 1460 220 0 0 {name=l44 lab=vdd}
T {feedback gate, up to four PMOS in series} 1840 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 220 0 0 {name=NH4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 250 0 0 {name=l45 lab=gate_clock}
C {lab_pin.sym} 1780 220 0 0 {name=l46 lab=stage1}
C {lab_pin.sym} 1820 190 0 0 {name=l47 lab=gate_up2}
C {lab_pin.sym} 1820 220 0 0 {name=l48 lab=vdd}
T {feedback gate, up to four PMOS in series} 40 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 440 0 0 {name=NH5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=gate_up3}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=tap1}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {feedback gate, up to four PMOS in series} 400 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 440 0 0 {name=NH6 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=gate_up3}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=stage1_b}
C {lab_pin.sym} 380 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=vdd}
T {feedback gate, up to four PMOS in series} 760 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 440 0 0 {name=NH7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=gate_clock}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=tap3}
C {lab_pin.sym} 740 410 0 0 {name=l59 lab=gate_up3}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=vdd}
T {feedback gate, up to four PMOS in series} 1120 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 440 0 0 {name=NH8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1100 470 0 0 {name=l61 lab=gate_clock}
C {lab_pin.sym} 1060 440 0 0 {name=l62 lab=stage3_b}
C {lab_pin.sym} 1100 410 0 0 {name=l63 lab=gate_up3}
C {lab_pin.sym} 1100 440 0 0 {name=l64 lab=vdd}
T {feedback gate, up to four PMOS in series} 1480 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 440 0 0 {name=NH9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1460 470 0 0 {name=l65 lab=ff0_a}
C {lab_pin.sym} 1420 440 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1460 410 0 0 {name=l67 lab=gate_clock}
C {lab_pin.sym} 1460 440 0 0 {name=l68 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 440 0 0 {name=N04 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 470 0 0 {name=l69 lab=ff0_b}
C {lab_pin.sym} 1780 440 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1820 410 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 440 0 0 {name=l72 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 660 0 0 {name=N05 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=ff0_b}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=ff0_a}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=ff0_stack_b}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 660 0 0 {name=N06 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 630 0 0 {name=l77 lab=ff0_stack_b}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 380 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l80 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 760 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 660 0 0 {name=N07 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=stage0}
C {lab_pin.sym} 700 660 0 0 {name=l82 lab=ff0_b}
C {lab_pin.sym} 740 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l84 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1120 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 660 0 0 {name=N08 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 630 0 0 {name=l85 lab=stage0}
C {lab_pin.sym} 1060 660 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1100 690 0 0 {name=l87 lab=ff0_stack_q}
C {lab_pin.sym} 1100 660 0 0 {name=l88 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1480 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 660 0 0 {name=N09 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 630 0 0 {name=l89 lab=ff0_stack_q}
C {lab_pin.sym} 1420 660 0 0 {name=l90 lab=ff0_b}
C {lab_pin.sym} 1460 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l92 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 660 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 690 0 0 {name=l93 lab=ff1_pullup}
C {lab_pin.sym} 1780 660 0 0 {name=l94 lab=stage0}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 660 0 0 {name=l96 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 880 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 910 0 0 {name=l97 lab=ff1_a}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 850 0 0 {name=l99 lab=ff1_pullup}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 880 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 850 0 0 {name=l101 lab=ff1_a}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=stage0}
C {lab_pin.sym} 380 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=l104 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 760 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 880 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=ff1_b}
C {lab_pin.sym} 700 880 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 740 850 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 880 0 0 {name=l108 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1120 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 880 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 850 0 0 {name=l109 lab=ff1_b}
C {lab_pin.sym} 1060 880 0 0 {name=l110 lab=ff1_a}
C {lab_pin.sym} 1100 910 0 0 {name=l111 lab=ff1_stack_b}
C {lab_pin.sym} 1100 880 0 0 {name=l112 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1480 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 880 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 850 0 0 {name=l113 lab=ff1_stack_b}
C {lab_pin.sym} 1420 880 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1460 910 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1460 880 0 0 {name=l116 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 880 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 910 0 0 {name=l117 lab=stage1}
C {lab_pin.sym} 1780 880 0 0 {name=l118 lab=ff1_b}
C {lab_pin.sym} 1820 850 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 880 0 0 {name=l120 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=stage1}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=ff1_stack_q}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1100 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1070 0 0 {name=l125 lab=ff1_stack_q}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=ff1_b}
C {lab_pin.sym} 380 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l128 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 760 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1100 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=ff2_pullup}
C {lab_pin.sym} 700 1100 0 0 {name=l130 lab=stage1}
C {lab_pin.sym} 740 1070 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l132 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1120 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 1100 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1130 0 0 {name=l133 lab=ff2_a}
C {lab_pin.sym} 1060 1100 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 1100 1070 0 0 {name=l135 lab=ff2_pullup}
C {lab_pin.sym} 1100 1100 0 0 {name=l136 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1480 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 1100 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1070 0 0 {name=l137 lab=ff2_a}
C {lab_pin.sym} 1420 1100 0 0 {name=l138 lab=stage1}
C {lab_pin.sym} 1460 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l140 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1100 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1130 0 0 {name=l141 lab=ff2_b}
C {lab_pin.sym} 1780 1100 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 1820 1070 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 1100 0 0 {name=l144 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=ff2_b}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=ff2_a}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=ff2_stack_b}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1320 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1290 0 0 {name=l149 lab=ff2_stack_b}
C {lab_pin.sym} 340 1320 0 0 {name=l150 lab=clk}
C {lab_pin.sym} 380 1350 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 380 1320 0 0 {name=l152 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 760 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1320 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1350 0 0 {name=l153 lab=stage2}
C {lab_pin.sym} 700 1320 0 0 {name=l154 lab=ff2_b}
C {lab_pin.sym} 740 1290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 740 1320 0 0 {name=l156 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1120 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1320 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1290 0 0 {name=l157 lab=stage2}
C {lab_pin.sym} 1060 1320 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1100 1350 0 0 {name=l159 lab=ff2_stack_q}
C {lab_pin.sym} 1100 1320 0 0 {name=l160 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1480 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 1320 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1290 0 0 {name=l161 lab=ff2_stack_q}
C {lab_pin.sym} 1420 1320 0 0 {name=l162 lab=ff2_b}
C {lab_pin.sym} 1460 1350 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1460 1320 0 0 {name=l164 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1320 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1350 0 0 {name=l165 lab=ff3_pullup}
C {lab_pin.sym} 1780 1320 0 0 {name=l166 lab=stage2}
C {lab_pin.sym} 1820 1290 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1820 1320 0 0 {name=l168 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1540 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=ff3_a}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 20 1510 0 0 {name=l171 lab=ff3_pullup}
C {lab_pin.sym} 20 1540 0 0 {name=l172 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1540 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1510 0 0 {name=l173 lab=ff3_a}
C {lab_pin.sym} 340 1540 0 0 {name=l174 lab=stage2}
C {lab_pin.sym} 380 1570 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 380 1540 0 0 {name=l176 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 760 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1540 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1570 0 0 {name=l177 lab=ff3_b}
C {lab_pin.sym} 700 1540 0 0 {name=l178 lab=clk}
C {lab_pin.sym} 740 1510 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 740 1540 0 0 {name=l180 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1120 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1540 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1510 0 0 {name=l181 lab=ff3_b}
C {lab_pin.sym} 1060 1540 0 0 {name=l182 lab=ff3_a}
C {lab_pin.sym} 1100 1570 0 0 {name=l183 lab=ff3_stack_b}
C {lab_pin.sym} 1100 1540 0 0 {name=l184 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1480 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 1540 0 0 {name=N36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1510 0 0 {name=l185 lab=ff3_stack_b}
C {lab_pin.sym} 1420 1540 0 0 {name=l186 lab=clk}
C {lab_pin.sym} 1460 1570 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1460 1540 0 0 {name=l188 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 1840 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1540 0 0 {name=N37 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1570 0 0 {name=l189 lab=stage3}
C {lab_pin.sym} 1780 1540 0 0 {name=l190 lab=ff3_b}
C {lab_pin.sym} 1820 1510 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1820 1540 0 0 {name=l192 lab=vdd}
T {TSPC flop, 2 fins hold 5 GHz at ss} 40 1700 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1760 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1730 0 0 {name=l193 lab=stage3}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=clk}
C {lab_pin.sym} 20 1790 0 0 {name=l195 lab=ff3_stack_q}
C {lab_pin.sym} 20 1760 0 0 {name=l196 lab=vss}
T {TSPC flop, 2 fins hold 5 GHz at ss} 400 1700 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1760 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1730 0 0 {name=l197 lab=ff3_stack_q}
C {lab_pin.sym} 340 1760 0 0 {name=l198 lab=ff3_b}
C {lab_pin.sym} 380 1790 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 380 1760 0 0 {name=l200 lab=vss}
T {feedback literal} 760 1700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1760 0 0 {name=N41P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1790 0 0 {name=l201 lab=stage1_b}
C {lab_pin.sym} 700 1760 0 0 {name=l202 lab=stage1}
C {lab_pin.sym} 740 1730 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 740 1760 0 0 {name=l204 lab=vdd}
T {feedback literal} 1120 1700 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1760 0 0 {name=N41N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1730 0 0 {name=l205 lab=stage1_b}
C {lab_pin.sym} 1060 1760 0 0 {name=l206 lab=stage1}
C {lab_pin.sym} 1100 1790 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1100 1760 0 0 {name=l208 lab=vss}
T {feedback literal and output predriver} 1480 1700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1760 0 0 {name=N42P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1790 0 0 {name=l209 lab=stage3_b}
C {lab_pin.sym} 1420 1760 0 0 {name=l210 lab=stage3}
C {lab_pin.sym} 1460 1730 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1460 1760 0 0 {name=l212 lab=vdd}
T {feedback literal and output predriver} 1840 1700 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 1760 0 0 {name=N42N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1730 0 0 {name=l213 lab=stage3_b}
C {lab_pin.sym} 1780 1760 0 0 {name=l214 lab=stage3}
C {lab_pin.sym} 1820 1790 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1820 1760 0 0 {name=l216 lab=vss}
T {drives 2 fF and the PFD input} 40 1920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1980 0 0 {name=N43P model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2010 0 0 {name=l217 lab=fdiv}
C {lab_pin.sym} -20 1980 0 0 {name=l218 lab=stage3_b}
C {lab_pin.sym} 20 1950 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1980 0 0 {name=l220 lab=vdd}
T {drives 2 fF and the PFD input} 400 1920 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1980 0 0 {name=N43N model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 380 1950 0 0 {name=l221 lab=fdiv}
C {lab_pin.sym} 340 1980 0 0 {name=l222 lab=stage3_b}
C {lab_pin.sym} 380 2010 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 380 1980 0 0 {name=l224 lab=vss}
T {static decode, minimum size} 760 1920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1980 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2010 0 0 {name=l225 lab=nor_up1}
C {lab_pin.sym} 700 1980 0 0 {name=l226 lab=sel2}
C {lab_pin.sym} 740 1950 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 740 1980 0 0 {name=l228 lab=vdd}
T {static decode, minimum size} 1120 1920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 1980 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2010 0 0 {name=l229 lab=nor_up2}
C {lab_pin.sym} 1060 1980 0 0 {name=l230 lab=sel1}
C {lab_pin.sym} 1100 1950 0 0 {name=l231 lab=nor_up1}
C {lab_pin.sym} 1100 1980 0 0 {name=l232 lab=vdd}
T {static decode, minimum size} 1480 1920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1980 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 2010 0 0 {name=l233 lab=ratio4}
C {lab_pin.sym} 1420 1980 0 0 {name=l234 lab=sel0}
C {lab_pin.sym} 1460 1950 0 0 {name=l235 lab=nor_up2}
C {lab_pin.sym} 1460 1980 0 0 {name=l236 lab=vdd}
T {static decode, minimum size} 1840 1920 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 1980 0 0 {name=N54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1950 0 0 {name=l237 lab=ratio4}
C {lab_pin.sym} 1780 1980 0 0 {name=l238 lab=sel2}
C {lab_pin.sym} 1820 2010 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 1980 0 0 {name=l240 lab=vss}
T {static decode, minimum size} 40 2140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2200 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l241 lab=ratio4}
C {lab_pin.sym} -20 2200 0 0 {name=l242 lab=sel1}
C {lab_pin.sym} 20 2230 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l244 lab=vss}
T {static decode, minimum size} 400 2140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2200 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 2170 0 0 {name=l245 lab=ratio4}
C {lab_pin.sym} 340 2200 0 0 {name=l246 lab=sel0}
C {lab_pin.sym} 380 2230 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l248 lab=vss}
T {static decode, minimum size} 760 2140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 2200 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2230 0 0 {name=l249 lab=aoi_up}
C {lab_pin.sym} 700 2200 0 0 {name=l250 lab=sel2}
C {lab_pin.sym} 740 2170 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 740 2200 0 0 {name=l252 lab=vdd}
T {static decode, minimum size} 1120 2140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2200 0 0 {name=N62 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2230 0 0 {name=l253 lab=tap1}
C {lab_pin.sym} 1060 2200 0 0 {name=l254 lab=sel1}
C {lab_pin.sym} 1100 2170 0 0 {name=l255 lab=aoi_up}
C {lab_pin.sym} 1100 2200 0 0 {name=l256 lab=vdd}
T {static decode, minimum size} 1480 2140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 2200 0 0 {name=N63 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 2230 0 0 {name=l257 lab=tap1}
C {lab_pin.sym} 1420 2200 0 0 {name=l258 lab=sel0}
C {lab_pin.sym} 1460 2170 0 0 {name=l259 lab=aoi_up}
C {lab_pin.sym} 1460 2200 0 0 {name=l260 lab=vdd}
T {static decode, minimum size} 1840 2140 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 2200 0 0 {name=N64 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2170 0 0 {name=l261 lab=tap1}
C {lab_pin.sym} 1780 2200 0 0 {name=l262 lab=sel2}
C {lab_pin.sym} 1820 2230 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1820 2200 0 0 {name=l264 lab=vss}
T {static decode, minimum size} 40 2360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2420 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2390 0 0 {name=l265 lab=tap1}
C {lab_pin.sym} -20 2420 0 0 {name=l266 lab=sel1}
C {lab_pin.sym} 20 2450 0 0 {name=l267 lab=aoi_down}
C {lab_pin.sym} 20 2420 0 0 {name=l268 lab=vss}
T {static decode, minimum size} 400 2360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2420 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 2390 0 0 {name=l269 lab=aoi_down}
C {lab_pin.sym} 340 2420 0 0 {name=l270 lab=sel0}
C {lab_pin.sym} 380 2450 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 380 2420 0 0 {name=l272 lab=vss}
T {static decode, minimum size} 760 2360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 2420 0 0 {name=N71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 2450 0 0 {name=l273 lab=or_up}
C {lab_pin.sym} 700 2420 0 0 {name=l274 lab=sel2}
C {lab_pin.sym} 740 2390 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 740 2420 0 0 {name=l276 lab=vdd}
T {static decode, minimum size} 1120 2360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 2420 0 0 {name=N72 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1100 2450 0 0 {name=l277 lab=tap3_b}
C {lab_pin.sym} 1060 2420 0 0 {name=l278 lab=sel1}
C {lab_pin.sym} 1100 2390 0 0 {name=l279 lab=or_up}
C {lab_pin.sym} 1100 2420 0 0 {name=l280 lab=vdd}
T {static decode, minimum size} 1480 2360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 2420 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 2390 0 0 {name=l281 lab=tap3_b}
C {lab_pin.sym} 1420 2420 0 0 {name=l282 lab=sel2}
C {lab_pin.sym} 1460 2450 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1460 2420 0 0 {name=l284 lab=vss}
T {static decode, minimum size} 1840 2360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 2420 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 2390 0 0 {name=l285 lab=tap3_b}
C {lab_pin.sym} 1780 2420 0 0 {name=l286 lab=sel1}
C {lab_pin.sym} 1820 2450 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1820 2420 0 0 {name=l288 lab=vss}
T {static decode, minimum size} 40 2580 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2640 0 0 {name=N75P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l289 lab=tap3}
C {lab_pin.sym} -20 2640 0 0 {name=l290 lab=tap3_b}
C {lab_pin.sym} 20 2610 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2640 0 0 {name=l292 lab=vdd}
T {static decode, minimum size} 400 2580 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 2640 0 0 {name=N75N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 380 2610 0 0 {name=l293 lab=tap3}
C {lab_pin.sym} 340 2640 0 0 {name=l294 lab=tap3_b}
C {lab_pin.sym} 380 2670 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 380 2640 0 0 {name=l296 lab=vss}
C {asap7/cap.sym} 0 2960 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2930 0 0 {name=l297 lab=aoi_down}
C {lab_pin.sym} 0 2990 0 0 {name=l298 lab=vss}
C {asap7/cap.sym} 160 2960 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2930 0 0 {name=l299 lab=aoi_up}
C {lab_pin.sym} 160 2990 0 0 {name=l300 lab=vss}
C {asap7/cap.sym} 320 2960 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2930 0 0 {name=l301 lab=ff0_a}
C {lab_pin.sym} 320 2990 0 0 {name=l302 lab=vss}
C {asap7/cap.sym} 480 2960 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2930 0 0 {name=l303 lab=ff0_b}
C {lab_pin.sym} 480 2990 0 0 {name=l304 lab=vss}
C {asap7/cap.sym} 640 2960 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2930 0 0 {name=l305 lab=ff0_stack_b}
C {lab_pin.sym} 640 2990 0 0 {name=l306 lab=vss}
C {asap7/cap.sym} 800 2960 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2930 0 0 {name=l307 lab=ff0_stack_q}
C {lab_pin.sym} 800 2990 0 0 {name=l308 lab=vss}
C {asap7/cap.sym} 960 2960 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2930 0 0 {name=l309 lab=ff1_a}
C {lab_pin.sym} 960 2990 0 0 {name=l310 lab=vss}
C {asap7/cap.sym} 1120 2960 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2930 0 0 {name=l311 lab=ff1_b}
C {lab_pin.sym} 1120 2990 0 0 {name=l312 lab=vss}
C {asap7/cap.sym} 1280 2960 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2930 0 0 {name=l313 lab=ff1_pullup}
C {lab_pin.sym} 1280 2990 0 0 {name=l314 lab=vss}
C {asap7/cap.sym} 1440 2960 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2930 0 0 {name=l315 lab=ff1_stack_b}
C {lab_pin.sym} 1440 2990 0 0 {name=l316 lab=vss}
C {asap7/cap.sym} 0 3100 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3070 0 0 {name=l317 lab=ff1_stack_q}
C {lab_pin.sym} 0 3130 0 0 {name=l318 lab=vss}
C {asap7/cap.sym} 160 3100 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3070 0 0 {name=l319 lab=ff2_a}
C {lab_pin.sym} 160 3130 0 0 {name=l320 lab=vss}
C {asap7/cap.sym} 320 3100 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3070 0 0 {name=l321 lab=ff2_b}
C {lab_pin.sym} 320 3130 0 0 {name=l322 lab=vss}
C {asap7/cap.sym} 480 3100 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3070 0 0 {name=l323 lab=ff2_pullup}
C {lab_pin.sym} 480 3130 0 0 {name=l324 lab=vss}
C {asap7/cap.sym} 640 3100 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3070 0 0 {name=l325 lab=ff2_stack_b}
C {lab_pin.sym} 640 3130 0 0 {name=l326 lab=vss}
C {asap7/cap.sym} 800 3100 0 0 {name=C16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3070 0 0 {name=l327 lab=ff2_stack_q}
C {lab_pin.sym} 800 3130 0 0 {name=l328 lab=vss}
C {asap7/cap.sym} 960 3100 0 0 {name=C17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3070 0 0 {name=l329 lab=ff3_a}
C {lab_pin.sym} 960 3130 0 0 {name=l330 lab=vss}
C {asap7/cap.sym} 1120 3100 0 0 {name=C18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3070 0 0 {name=l331 lab=ff3_b}
C {lab_pin.sym} 1120 3130 0 0 {name=l332 lab=vss}
C {asap7/cap.sym} 1280 3100 0 0 {name=C19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3070 0 0 {name=l333 lab=ff3_pullup}
C {lab_pin.sym} 1280 3130 0 0 {name=l334 lab=vss}
C {asap7/cap.sym} 1440 3100 0 0 {name=C20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3070 0 0 {name=l335 lab=ff3_stack_b}
C {lab_pin.sym} 1440 3130 0 0 {name=l336 lab=vss}
C {asap7/cap.sym} 0 3240 0 0 {name=C21 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3210 0 0 {name=l337 lab=ff3_stack_q}
C {lab_pin.sym} 0 3270 0 0 {name=l338 lab=vss}
C {asap7/cap.sym} 160 3240 0 0 {name=C22 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3210 0 0 {name=l339 lab=gate_clock}
C {lab_pin.sym} 160 3270 0 0 {name=l340 lab=vss}
C {asap7/cap.sym} 320 3240 0 0 {name=C23 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3210 0 0 {name=l341 lab=gate_mid}
C {lab_pin.sym} 320 3270 0 0 {name=l342 lab=vss}
C {asap7/cap.sym} 480 3240 0 0 {name=C24 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3210 0 0 {name=l343 lab=gate_tap1}
C {lab_pin.sym} 480 3270 0 0 {name=l344 lab=vss}
C {asap7/cap.sym} 640 3240 0 0 {name=C25 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3210 0 0 {name=l345 lab=gate_tap3}
C {lab_pin.sym} 640 3270 0 0 {name=l346 lab=vss}
C {asap7/cap.sym} 800 3240 0 0 {name=C26 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3210 0 0 {name=l347 lab=gate_up1}
C {lab_pin.sym} 800 3270 0 0 {name=l348 lab=vss}
C {asap7/cap.sym} 960 3240 0 0 {name=C27 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3210 0 0 {name=l349 lab=gate_up2}
C {lab_pin.sym} 960 3270 0 0 {name=l350 lab=vss}
C {asap7/cap.sym} 1120 3240 0 0 {name=C28 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3210 0 0 {name=l351 lab=gate_up3}
C {lab_pin.sym} 1120 3270 0 0 {name=l352 lab=vss}
C {asap7/cap.sym} 1280 3240 0 0 {name=C29 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3210 0 0 {name=l353 lab=gate_wide}
C {lab_pin.sym} 1280 3270 0 0 {name=l354 lab=vss}
C {asap7/cap.sym} 1440 3240 0 0 {name=C30 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3210 0 0 {name=l355 lab=nor_up1}
C {lab_pin.sym} 1440 3270 0 0 {name=l356 lab=vss}
C {asap7/cap.sym} 0 3380 0 0 {name=C31 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3350 0 0 {name=l357 lab=nor_up2}
C {lab_pin.sym} 0 3410 0 0 {name=l358 lab=vss}
C {asap7/cap.sym} 160 3380 0 0 {name=C32 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3350 0 0 {name=l359 lab=or_up}
C {lab_pin.sym} 160 3410 0 0 {name=l360 lab=vss}
C {asap7/cap.sym} 320 3380 0 0 {name=C33 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 3350 0 0 {name=l361 lab=ratio4}
C {lab_pin.sym} 320 3410 0 0 {name=l362 lab=vss}
C {asap7/cap.sym} 480 3380 0 0 {name=C34 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 3350 0 0 {name=l363 lab=stage0}
C {lab_pin.sym} 480 3410 0 0 {name=l364 lab=vss}
C {asap7/cap.sym} 640 3380 0 0 {name=C35 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 3350 0 0 {name=l365 lab=stage1}
C {lab_pin.sym} 640 3410 0 0 {name=l366 lab=vss}
C {asap7/cap.sym} 800 3380 0 0 {name=C36 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 3350 0 0 {name=l367 lab=stage1_b}
C {lab_pin.sym} 800 3410 0 0 {name=l368 lab=vss}
C {asap7/cap.sym} 960 3380 0 0 {name=C37 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 3350 0 0 {name=l369 lab=stage2}
C {lab_pin.sym} 960 3410 0 0 {name=l370 lab=vss}
C {asap7/cap.sym} 1120 3380 0 0 {name=C38 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 3350 0 0 {name=l371 lab=stage3}
C {lab_pin.sym} 1120 3410 0 0 {name=l372 lab=vss}
C {asap7/cap.sym} 1280 3380 0 0 {name=C39 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 3350 0 0 {name=l373 lab=stage3_b}
C {lab_pin.sym} 1280 3410 0 0 {name=l374 lab=vss}
C {asap7/cap.sym} 1440 3380 0 0 {name=C40 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 3350 0 0 {name=l375 lab=tap1}
C {lab_pin.sym} 1440 3410 0 0 {name=l376 lab=vss}
C {asap7/cap.sym} 0 3520 0 0 {name=C41 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 3490 0 0 {name=l377 lab=tap3}
C {lab_pin.sym} 0 3550 0 0 {name=l378 lab=vss}
C {asap7/cap.sym} 160 3520 0 0 {name=C42 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 3490 0 0 {name=l379 lab=tap3_b}
C {lab_pin.sym} 160 3550 0 0 {name=l380 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 30 0 0 {name=p2 lab=sel2}
C {ipin.sym} -300 60 0 0 {name=p3 lab=sel1}
C {ipin.sym} -300 90 0 0 {name=p4 lab=sel0}
C {opin.sym} -300 120 0 0 {name=p5 lab=fdiv}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
