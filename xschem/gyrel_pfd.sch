v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire load on every internal net} 0 2000 0 0 0.2 0.2 {}
T {Tri-state PFD. Each side arms while its input is low and sets on the rising edge, and the set node holds until reset} 0 -200 0 0 0.3 0.3 {}
T {clock device next to arm so the stack node cannot share charge into it after reset} 40 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NU1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=up_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock device next to arm so the stack node cannot share charge into it after reset} 400 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 0 0 0 {name=NU2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=up_arm}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=up_stack}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {dynamic flop, 2 fins, speed is not critical} 760 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 0 0 0 {name=NU3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=up_arm}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {reset pull-up, 2 fins win against the discharge stack} 1120 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 0 0 0 {name=NU5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=up_set}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {dynamic flop, 2 fins, speed is not critical} 1480 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 0 0 0 {name=NU6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=up_set}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=up_arm}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=up_mid}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {dynamic flop, 2 fins, speed is not critical} 1840 -60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=NU7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=up_mid}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {weak keeper, 1 fin at 60 nm, holds the state over many reference cycles} 40 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 220 0 0 {name=NU4P model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=up_set}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=up_early}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {weak keeper, 1 fin at 60 nm, holds the state over many reference cycles} 400 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 220 0 0 {name=NU4N model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=up_set}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=up_early}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=vss}
T {feeds the reset NAND and the output chain} 760 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 220 0 0 {name=NU8P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=up_early}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=up_set}
C {lab_pin.sym} 740 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vdd}
T {feeds the reset NAND and the output chain} 1120 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 220 0 0 {name=NU8N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 190 0 0 {name=l37 lab=up_early}
C {lab_pin.sym} 1060 220 0 0 {name=l38 lab=up_set}
C {lab_pin.sym} 1100 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l40 lab=vss}
T {output chain, three inversions} 1480 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 220 0 0 {name=NU9P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 250 0 0 {name=l41 lab=up_late_b}
C {lab_pin.sym} 1420 220 0 0 {name=l42 lab=up_early}
C {lab_pin.sym} 1460 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l44 lab=vdd}
T {output chain, three inversions} 1840 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 220 0 0 {name=NU9N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 190 0 0 {name=l45 lab=up_late_b}
C {lab_pin.sym} 1780 220 0 0 {name=l46 lab=up_early}
C {lab_pin.sym} 1820 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l48 lab=vss}
T {drives 1 fF of wire and the pump switch} 40 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 440 0 0 {name=NU10P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=up}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=up_late_b}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {drives 1 fF of wire and the pump switch} 400 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 440 0 0 {name=NU10N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 410 0 0 {name=l53 lab=up}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=up_late_b}
C {lab_pin.sym} 380 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 440 0 0 {name=l56 lab=vss}
T {complement chain, two inversions and a pass gate} 760 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 440 0 0 {name=NU11P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=up_pass_in}
C {lab_pin.sym} 700 440 0 0 {name=l58 lab=up_set}
C {lab_pin.sym} 740 410 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 740 440 0 0 {name=l60 lab=vdd}
T {complement chain, two inversions and a pass gate} 1120 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 440 0 0 {name=NU11N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 410 0 0 {name=l61 lab=up_pass_in}
C {lab_pin.sym} 1060 440 0 0 {name=l62 lab=up_set}
C {lab_pin.sym} 1100 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1100 440 0 0 {name=l64 lab=vss}
T {pass gate matches the third inversion} 1480 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 440 0 0 {name=NU12N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 410 0 0 {name=l65 lab=up_pass_out}
C {lab_pin.sym} 1420 440 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1460 470 0 0 {name=l67 lab=up_pass_in}
C {lab_pin.sym} 1460 440 0 0 {name=l68 lab=vss}
T {pass gate matches the third inversion} 1840 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 440 0 0 {name=NU12P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 470 0 0 {name=l69 lab=up_pass_out}
C {lab_pin.sym} 1780 440 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1820 410 0 0 {name=l71 lab=up_pass_in}
C {lab_pin.sym} 1820 440 0 0 {name=l72 lab=vdd}
T {drives 1 fF of wire and the pump switch} 40 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 660 0 0 {name=NU13P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=upb}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=up_pass_out}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
T {drives 1 fF of wire and the pump switch} 400 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 660 0 0 {name=NU13N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 630 0 0 {name=l77 lab=upb}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=up_pass_out}
C {lab_pin.sym} 380 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l80 lab=vss}
T {clock device next to arm so the stack node cannot share charge into it after reset} 760 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 660 0 0 {name=ND1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=dn_stack}
C {lab_pin.sym} 700 660 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 740 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 740 660 0 0 {name=l84 lab=vdd}
T {clock device next to arm so the stack node cannot share charge into it after reset} 1120 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1080 660 0 0 {name=ND2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 690 0 0 {name=l85 lab=dn_arm}
C {lab_pin.sym} 1060 660 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 1100 630 0 0 {name=l87 lab=dn_stack}
C {lab_pin.sym} 1100 660 0 0 {name=l88 lab=vdd}
T {dynamic flop, 2 fins, speed is not critical} 1480 600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1440 660 0 0 {name=ND3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 630 0 0 {name=l89 lab=dn_arm}
C {lab_pin.sym} 1420 660 0 0 {name=l90 lab=rst}
C {lab_pin.sym} 1460 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l92 lab=vss}
T {reset pull-up, 2 fins win against the discharge stack} 1840 600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 660 0 0 {name=ND5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 690 0 0 {name=l93 lab=dn_set}
C {lab_pin.sym} 1780 660 0 0 {name=l94 lab=rstb}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1820 660 0 0 {name=l96 lab=vdd}
T {dynamic flop, 2 fins, speed is not critical} 40 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 880 0 0 {name=ND6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=dn_set}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=dn_arm}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=dn_mid}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
T {dynamic flop, 2 fins, speed is not critical} 400 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 880 0 0 {name=ND7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 850 0 0 {name=l101 lab=dn_mid}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=fb}
C {lab_pin.sym} 380 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=l104 lab=vss}
T {weak keeper, 1 fin at 60 nm, holds the state over many reference cycles} 760 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 880 0 0 {name=ND4P model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 740 910 0 0 {name=l105 lab=dn_set}
C {lab_pin.sym} 700 880 0 0 {name=l106 lab=dn_early}
C {lab_pin.sym} 740 850 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 740 880 0 0 {name=l108 lab=vdd}
T {weak keeper, 1 fin at 60 nm, holds the state over many reference cycles} 1120 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 880 0 0 {name=ND4N model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1100 850 0 0 {name=l109 lab=dn_set}
C {lab_pin.sym} 1060 880 0 0 {name=l110 lab=dn_early}
C {lab_pin.sym} 1100 910 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1100 880 0 0 {name=l112 lab=vss}
T {feeds the reset NAND and the output chain} 1480 820 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 880 0 0 {name=ND8P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 910 0 0 {name=l113 lab=dn_early}
C {lab_pin.sym} 1420 880 0 0 {name=l114 lab=dn_set}
C {lab_pin.sym} 1460 850 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1460 880 0 0 {name=l116 lab=vdd}
T {feeds the reset NAND and the output chain} 1840 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 880 0 0 {name=ND8N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 850 0 0 {name=l117 lab=dn_early}
C {lab_pin.sym} 1780 880 0 0 {name=l118 lab=dn_set}
C {lab_pin.sym} 1820 910 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l120 lab=vss}
T {output chain, three inversions} 40 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=ND9P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1130 0 0 {name=l121 lab=dn_late_b}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=dn_early}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vdd}
T {output chain, three inversions} 400 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1100 0 0 {name=ND9N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1070 0 0 {name=l125 lab=dn_late_b}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=dn_early}
C {lab_pin.sym} 380 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l128 lab=vss}
T {drives 1 fF of wire and the pump switch} 760 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1100 0 0 {name=ND10P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1130 0 0 {name=l129 lab=dn}
C {lab_pin.sym} 700 1100 0 0 {name=l130 lab=dn_late_b}
C {lab_pin.sym} 740 1070 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l132 lab=vdd}
T {drives 1 fF of wire and the pump switch} 1120 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1100 0 0 {name=ND10N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1070 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 1060 1100 0 0 {name=l134 lab=dn_late_b}
C {lab_pin.sym} 1100 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1100 1100 0 0 {name=l136 lab=vss}
T {complement chain, two inversions and a pass gate} 1480 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1100 0 0 {name=ND11P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1130 0 0 {name=l137 lab=dn_pass_in}
C {lab_pin.sym} 1420 1100 0 0 {name=l138 lab=dn_set}
C {lab_pin.sym} 1460 1070 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1460 1100 0 0 {name=l140 lab=vdd}
T {complement chain, two inversions and a pass gate} 1840 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 1100 0 0 {name=ND11N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1070 0 0 {name=l141 lab=dn_pass_in}
C {lab_pin.sym} 1780 1100 0 0 {name=l142 lab=dn_set}
C {lab_pin.sym} 1820 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l144 lab=vss}
T {pass gate matches the third inversion} 40 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=ND12N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=dn_pass_out}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=dn_pass_in}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vss}
T {pass gate matches the third inversion} 400 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 360 1320 0 0 {name=ND12P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1350 0 0 {name=l149 lab=dn_pass_out}
C {lab_pin.sym} 340 1320 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 380 1290 0 0 {name=l151 lab=dn_pass_in}
C {lab_pin.sym} 380 1320 0 0 {name=l152 lab=vdd}
T {drives 1 fF of wire and the pump switch} 760 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 1320 0 0 {name=ND13P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1350 0 0 {name=l153 lab=dnb}
C {lab_pin.sym} 700 1320 0 0 {name=l154 lab=dn_pass_out}
C {lab_pin.sym} 740 1290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 740 1320 0 0 {name=l156 lab=vdd}
T {drives 1 fF of wire and the pump switch} 1120 1260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1320 0 0 {name=ND13N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1290 0 0 {name=l157 lab=dnb}
C {lab_pin.sym} 1060 1320 0 0 {name=l158 lab=dn_pass_out}
C {lab_pin.sym} 1100 1350 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1100 1320 0 0 {name=l160 lab=vss}
T {reset gate, 2 fins set the minimum pulse} 1480 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1320 0 0 {name=NR1A model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1350 0 0 {name=l161 lab=rst_up}
C {lab_pin.sym} 1420 1320 0 0 {name=l162 lab=up_set}
C {lab_pin.sym} 1460 1290 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1460 1320 0 0 {name=l164 lab=vdd}
T {reset gate, 2 fins set the minimum pulse} 1840 1260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 1320 0 0 {name=NR1B model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1350 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 1780 1320 0 0 {name=l166 lab=dn_set}
C {lab_pin.sym} 1820 1290 0 0 {name=l167 lab=rst_up}
C {lab_pin.sym} 1820 1320 0 0 {name=l168 lab=vdd}
T {holds reset while en is low} 40 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1540 0 0 {name=NR1C model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=rst}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=en}
C {lab_pin.sym} 20 1510 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l172 lab=vdd}
T {reset gate, 2 fins set the minimum pulse} 400 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 360 1540 0 0 {name=NR1D model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1510 0 0 {name=l173 lab=rst}
C {lab_pin.sym} 340 1540 0 0 {name=l174 lab=up_set}
C {lab_pin.sym} 380 1570 0 0 {name=l175 lab=rst_down}
C {lab_pin.sym} 380 1540 0 0 {name=l176 lab=vss}
T {reset gate, 2 fins set the minimum pulse} 760 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 720 1540 0 0 {name=NR1E model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 1510 0 0 {name=l177 lab=rst}
C {lab_pin.sym} 700 1540 0 0 {name=l178 lab=dn_set}
C {lab_pin.sym} 740 1570 0 0 {name=l179 lab=rst_down}
C {lab_pin.sym} 740 1540 0 0 {name=l180 lab=vss}
T {holds reset while en is low} 1120 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1080 1540 0 0 {name=NR1F model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1100 1510 0 0 {name=l181 lab=rst_down}
C {lab_pin.sym} 1060 1540 0 0 {name=l182 lab=en}
C {lab_pin.sym} 1100 1570 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1100 1540 0 0 {name=l184 lab=vss}
T {drives both reset pull-ups} 1480 1480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 1540 0 0 {name=NR10P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1460 1570 0 0 {name=l185 lab=rstb}
C {lab_pin.sym} 1420 1540 0 0 {name=l186 lab=rst}
C {lab_pin.sym} 1460 1510 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1540 0 0 {name=l188 lab=vdd}
T {drives both reset pull-ups} 1840 1480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 1540 0 0 {name=NR10N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1510 0 0 {name=l189 lab=rstb}
C {lab_pin.sym} 1780 1540 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 1820 1570 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1820 1540 0 0 {name=l192 lab=vss}
C {asap7/cap.sym} 0 2080 0 0 {name=C1 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2050 0 0 {name=l193 lab=dn_arm}
C {lab_pin.sym} 0 2110 0 0 {name=l194 lab=vss}
C {asap7/cap.sym} 160 2080 0 0 {name=C2 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2050 0 0 {name=l195 lab=dn_early}
C {lab_pin.sym} 160 2110 0 0 {name=l196 lab=vss}
C {asap7/cap.sym} 320 2080 0 0 {name=C3 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2050 0 0 {name=l197 lab=dn_late_b}
C {lab_pin.sym} 320 2110 0 0 {name=l198 lab=vss}
C {asap7/cap.sym} 480 2080 0 0 {name=C4 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2050 0 0 {name=l199 lab=dn_mid}
C {lab_pin.sym} 480 2110 0 0 {name=l200 lab=vss}
C {asap7/cap.sym} 640 2080 0 0 {name=C5 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2050 0 0 {name=l201 lab=dn_pass_in}
C {lab_pin.sym} 640 2110 0 0 {name=l202 lab=vss}
C {asap7/cap.sym} 800 2080 0 0 {name=C6 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2050 0 0 {name=l203 lab=dn_pass_out}
C {lab_pin.sym} 800 2110 0 0 {name=l204 lab=vss}
C {asap7/cap.sym} 960 2080 0 0 {name=C7 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2050 0 0 {name=l205 lab=dn_set}
C {lab_pin.sym} 960 2110 0 0 {name=l206 lab=vss}
C {asap7/cap.sym} 1120 2080 0 0 {name=C8 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2050 0 0 {name=l207 lab=dn_stack}
C {lab_pin.sym} 1120 2110 0 0 {name=l208 lab=vss}
C {asap7/cap.sym} 1280 2080 0 0 {name=C9 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2050 0 0 {name=l209 lab=rst}
C {lab_pin.sym} 1280 2110 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 1440 2080 0 0 {name=C10 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2050 0 0 {name=l211 lab=rst_down}
C {lab_pin.sym} 1440 2110 0 0 {name=l212 lab=vss}
C {asap7/cap.sym} 0 2220 0 0 {name=C11 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 0 2190 0 0 {name=l213 lab=rst_up}
C {lab_pin.sym} 0 2250 0 0 {name=l214 lab=vss}
C {asap7/cap.sym} 160 2220 0 0 {name=C12 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 160 2190 0 0 {name=l215 lab=rstb}
C {lab_pin.sym} 160 2250 0 0 {name=l216 lab=vss}
C {asap7/cap.sym} 320 2220 0 0 {name=C13 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 320 2190 0 0 {name=l217 lab=up_arm}
C {lab_pin.sym} 320 2250 0 0 {name=l218 lab=vss}
C {asap7/cap.sym} 480 2220 0 0 {name=C14 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 480 2190 0 0 {name=l219 lab=up_early}
C {lab_pin.sym} 480 2250 0 0 {name=l220 lab=vss}
C {asap7/cap.sym} 640 2220 0 0 {name=C15 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 640 2190 0 0 {name=l221 lab=up_late_b}
C {lab_pin.sym} 640 2250 0 0 {name=l222 lab=vss}
C {asap7/cap.sym} 800 2220 0 0 {name=C16 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 800 2190 0 0 {name=l223 lab=up_mid}
C {lab_pin.sym} 800 2250 0 0 {name=l224 lab=vss}
C {asap7/cap.sym} 960 2220 0 0 {name=C17 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 960 2190 0 0 {name=l225 lab=up_pass_in}
C {lab_pin.sym} 960 2250 0 0 {name=l226 lab=vss}
C {asap7/cap.sym} 1120 2220 0 0 {name=C18 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1120 2190 0 0 {name=l227 lab=up_pass_out}
C {lab_pin.sym} 1120 2250 0 0 {name=l228 lab=vss}
C {asap7/cap.sym} 1280 2220 0 0 {name=C19 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1280 2190 0 0 {name=l229 lab=up_set}
C {lab_pin.sym} 1280 2250 0 0 {name=l230 lab=vss}
C {asap7/cap.sym} 1440 2220 0 0 {name=C20 value="\{0.15f*wire_scale\}"}
C {lab_pin.sym} 1440 2190 0 0 {name=l231 lab=up_stack}
C {lab_pin.sym} 1440 2250 0 0 {name=l232 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 30 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en}
C {opin.sym} -300 90 0 0 {name=p4 lab=up}
C {opin.sym} -300 120 0 0 {name=p5 lab=upb}
C {opin.sym} -300 150 0 0 {name=p6 lab=dn}
C {opin.sym} -300 180 0 0 {name=p7 lab=dnb}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vss}
