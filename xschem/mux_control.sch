v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pointer input buffers} 0 -100 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 0 0 0 {name=Nb4p l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ptr4}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ptr4_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vdd}
T {nfin=1: the pointer settles long before the strobe} 40 40 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 0 0 0 {name=Nb4n l=20n nfin=1}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=ptr4}
C {lab_pin.sym} 720 -30 0 1 {name=l6 lab=ptr4_b}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=vss}
C {pfet_lvt.sym} 900 0 0 0 {name=Nb3p l=20n nfin=1}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=ptr3}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=ptr3_b}
C {lab_pin.sym} 920 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=vdd}
C {nfet_lvt.sym} 1100 0 0 0 {name=Nb3n l=20n nfin=1}
C {lab_pin.sym} 1080 0 0 0 {name=l13 lab=ptr3}
C {lab_pin.sym} 1120 -30 0 1 {name=l14 lab=ptr3_b}
C {lab_pin.sym} 1120 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l16 lab=vss}
C {pfet_lvt.sym} 1300 0 0 0 {name=Nb2p l=20n nfin=1}
C {lab_pin.sym} 1280 0 0 0 {name=l17 lab=ptr2}
C {lab_pin.sym} 1320 -30 0 1 {name=l18 lab=ptr2_b}
C {lab_pin.sym} 1320 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l20 lab=vdd}
C {nfet_lvt.sym} 1500 0 0 0 {name=Nb2n l=20n nfin=1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=ptr2}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=ptr2_b}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l24 lab=vss}
C {pfet_lvt.sym} 1700 0 0 0 {name=Nb1p l=20n nfin=1}
C {lab_pin.sym} 1680 0 0 0 {name=l25 lab=ptr1}
C {lab_pin.sym} 1720 -30 0 1 {name=l26 lab=ptr1_b}
C {lab_pin.sym} 1720 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l28 lab=vdd}
C {nfet_lvt.sym} 1900 0 0 0 {name=Nb1n l=20n nfin=1}
C {lab_pin.sym} 1880 0 0 0 {name=l29 lab=ptr1}
C {lab_pin.sym} 1920 -30 0 1 {name=l30 lab=ptr1_b}
C {lab_pin.sym} 1920 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1920 30 0 1 {name=l32 lab=vss}
C {pfet_lvt.sym} 2100 0 0 0 {name=Nb0p l=20n nfin=1}
C {lab_pin.sym} 2080 0 0 0 {name=l33 lab=ptr0}
C {lab_pin.sym} 2120 -30 0 1 {name=l34 lab=ptr0_b}
C {lab_pin.sym} 2120 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l36 lab=vdd}
C {nfet_lvt.sym} 2300 0 0 0 {name=Nb0n l=20n nfin=1}
C {lab_pin.sym} 2280 0 0 0 {name=l37 lab=ptr0}
C {lab_pin.sym} 2320 -30 0 1 {name=l38 lab=ptr0_b}
C {lab_pin.sym} 2320 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2320 30 0 1 {name=l40 lab=vss}
T {high_b0: codes 0 to 3 and 20 to 31 (ptr4 and ptr3 or ptr2); with low_b0 it sends codes 20 to 31 to phase 0, so no slice needs a wrap input} 0 200 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 300 0 0 {name=Nh0n1 l=20n nfin=1}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=ptr4_b}
C {lab_pin.sym} 20 270 0 1 {name=l42 lab=high_b0}
C {lab_pin.sym} 20 300 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l44 lab=h0_n1}
T {nfin=1: the predecoded lines are static at every strobe} 40 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 300 0 0 {name=Nh0n2 l=20n nfin=1}
C {lab_pin.sym} 680 300 0 0 {name=l45 lab=ptr3_b}
C {lab_pin.sym} 720 270 0 1 {name=l46 lab=h0_n1}
C {lab_pin.sym} 720 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l48 lab=h0_n2}
C {nfet_lvt.sym} 900 300 0 0 {name=Nh0n3 l=20n nfin=1}
C {lab_pin.sym} 880 300 0 0 {name=l49 lab=ptr2_b}
C {lab_pin.sym} 920 270 0 1 {name=l50 lab=h0_n2}
C {lab_pin.sym} 920 300 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l52 lab=vss}
C {nfet_lvt.sym} 1100 300 0 0 {name=Nh0n4 l=20n nfin=1}
C {lab_pin.sym} 1080 300 0 0 {name=l53 lab=ptr4}
C {lab_pin.sym} 1120 270 0 1 {name=l54 lab=high_b0}
C {lab_pin.sym} 1120 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 330 0 1 {name=l56 lab=h0_n3}
C {nfet_lvt.sym} 1300 300 0 0 {name=Nh0n5 l=20n nfin=1}
C {lab_pin.sym} 1280 300 0 0 {name=l57 lab=ptr3}
C {lab_pin.sym} 1320 270 0 1 {name=l58 lab=h0_n3}
C {lab_pin.sym} 1320 300 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 330 0 1 {name=l60 lab=vss}
C {nfet_lvt.sym} 1500 300 0 0 {name=Nh0n6 l=20n nfin=1}
C {lab_pin.sym} 1480 300 0 0 {name=l61 lab=ptr2}
C {lab_pin.sym} 1520 270 0 1 {name=l62 lab=h0_n3}
C {lab_pin.sym} 1520 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 330 0 1 {name=l64 lab=vss}
C {pfet_lvt.sym} 1700 300 0 0 {name=Nh0p1 l=20n nfin=1}
C {lab_pin.sym} 1680 300 0 0 {name=l65 lab=ptr4_b}
C {lab_pin.sym} 1720 270 0 1 {name=l66 lab=h0_p1}
C {lab_pin.sym} 1720 300 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1720 330 0 1 {name=l68 lab=vdd}
C {pfet_lvt.sym} 1900 300 0 0 {name=Nh0p2 l=20n nfin=1}
C {lab_pin.sym} 1880 300 0 0 {name=l69 lab=ptr3_b}
C {lab_pin.sym} 1920 270 0 1 {name=l70 lab=h0_p1}
C {lab_pin.sym} 1920 300 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l72 lab=vdd}
C {pfet_lvt.sym} 2100 300 0 0 {name=Nh0p3 l=20n nfin=1}
C {lab_pin.sym} 2080 300 0 0 {name=l73 lab=ptr2_b}
C {lab_pin.sym} 2120 270 0 1 {name=l74 lab=h0_p1}
C {lab_pin.sym} 2120 300 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l76 lab=vdd}
C {pfet_lvt.sym} 2300 300 0 0 {name=Nh0p4 l=20n nfin=1}
C {lab_pin.sym} 2280 300 0 0 {name=l77 lab=ptr4}
C {lab_pin.sym} 2320 270 0 1 {name=l78 lab=high_b0}
C {lab_pin.sym} 2320 300 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2320 330 0 1 {name=l80 lab=h0_p1}
C {pfet_lvt.sym} 2500 300 0 0 {name=Nh0p5 l=20n nfin=1}
C {lab_pin.sym} 2480 300 0 0 {name=l81 lab=ptr3}
C {lab_pin.sym} 2520 270 0 1 {name=l82 lab=h0_p2}
C {lab_pin.sym} 2520 300 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2520 330 0 1 {name=l84 lab=h0_p1}
C {pfet_lvt.sym} 2700 300 0 0 {name=Nh0p6 l=20n nfin=1}
C {lab_pin.sym} 2680 300 0 0 {name=l85 lab=ptr2}
C {lab_pin.sym} 2720 270 0 1 {name=l86 lab=high_b0}
C {lab_pin.sym} 2720 300 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2720 330 0 1 {name=l88 lab=h0_p2}
T {high_b1: codes 4 to 7} 0 500 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 600 0 0 {name=Nh1n1 l=20n nfin=1}
C {lab_pin.sym} -20 600 0 0 {name=l89 lab=ptr4_b}
C {lab_pin.sym} 20 570 0 1 {name=l90 lab=high_b1}
C {lab_pin.sym} 20 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l92 lab=h1_n1}
C {nfet_lvt.sym} 200 600 0 0 {name=Nh1n2 l=20n nfin=1}
C {lab_pin.sym} 180 600 0 0 {name=l93 lab=ptr3_b}
C {lab_pin.sym} 220 570 0 1 {name=l94 lab=h1_n1}
C {lab_pin.sym} 220 600 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l96 lab=h1_n2}
C {nfet_lvt.sym} 400 600 0 0 {name=Nh1n3 l=20n nfin=1}
C {lab_pin.sym} 380 600 0 0 {name=l97 lab=ptr2}
C {lab_pin.sym} 420 570 0 1 {name=l98 lab=h1_n2}
C {lab_pin.sym} 420 600 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l100 lab=vss}
C {pfet_lvt.sym} 600 600 0 0 {name=Nh1p1 l=20n nfin=1}
C {lab_pin.sym} 580 600 0 0 {name=l101 lab=ptr4_b}
C {lab_pin.sym} 620 570 0 1 {name=l102 lab=high_b1}
C {lab_pin.sym} 620 600 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l104 lab=vdd}
C {pfet_lvt.sym} 800 600 0 0 {name=Nh1p2 l=20n nfin=1}
C {lab_pin.sym} 780 600 0 0 {name=l105 lab=ptr3_b}
C {lab_pin.sym} 820 570 0 1 {name=l106 lab=high_b1}
C {lab_pin.sym} 820 600 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l108 lab=vdd}
C {pfet_lvt.sym} 1000 600 0 0 {name=Nh1p3 l=20n nfin=1}
C {lab_pin.sym} 980 600 0 0 {name=l109 lab=ptr2}
C {lab_pin.sym} 1020 570 0 1 {name=l110 lab=high_b1}
C {lab_pin.sym} 1020 600 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l112 lab=vdd}
T {high_b2} 0 800 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 900 0 0 {name=Nh2n1 l=20n nfin=1}
C {lab_pin.sym} -20 900 0 0 {name=l113 lab=ptr4_b}
C {lab_pin.sym} 20 870 0 1 {name=l114 lab=high_b2}
C {lab_pin.sym} 20 900 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l116 lab=h2_n1}
C {nfet_lvt.sym} 200 900 0 0 {name=Nh2n2 l=20n nfin=1}
C {lab_pin.sym} 180 900 0 0 {name=l117 lab=ptr3}
C {lab_pin.sym} 220 870 0 1 {name=l118 lab=h2_n1}
C {lab_pin.sym} 220 900 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 220 930 0 1 {name=l120 lab=h2_n2}
C {nfet_lvt.sym} 400 900 0 0 {name=Nh2n3 l=20n nfin=1}
C {lab_pin.sym} 380 900 0 0 {name=l121 lab=ptr2_b}
C {lab_pin.sym} 420 870 0 1 {name=l122 lab=h2_n2}
C {lab_pin.sym} 420 900 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l124 lab=vss}
C {pfet_lvt.sym} 600 900 0 0 {name=Nh2p1 l=20n nfin=1}
C {lab_pin.sym} 580 900 0 0 {name=l125 lab=ptr4_b}
C {lab_pin.sym} 620 870 0 1 {name=l126 lab=high_b2}
C {lab_pin.sym} 620 900 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l128 lab=vdd}
C {pfet_lvt.sym} 800 900 0 0 {name=Nh2p2 l=20n nfin=1}
C {lab_pin.sym} 780 900 0 0 {name=l129 lab=ptr3}
C {lab_pin.sym} 820 870 0 1 {name=l130 lab=high_b2}
C {lab_pin.sym} 820 900 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l132 lab=vdd}
C {pfet_lvt.sym} 1000 900 0 0 {name=Nh2p3 l=20n nfin=1}
C {lab_pin.sym} 980 900 0 0 {name=l133 lab=ptr2_b}
C {lab_pin.sym} 1020 870 0 1 {name=l134 lab=high_b2}
C {lab_pin.sym} 1020 900 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 930 0 1 {name=l136 lab=vdd}
T {high_b3} 0 1100 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1200 0 0 {name=Nh3n1 l=20n nfin=1}
C {lab_pin.sym} -20 1200 0 0 {name=l137 lab=ptr4_b}
C {lab_pin.sym} 20 1170 0 1 {name=l138 lab=high_b3}
C {lab_pin.sym} 20 1200 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l140 lab=h3_n1}
C {nfet_lvt.sym} 200 1200 0 0 {name=Nh3n2 l=20n nfin=1}
C {lab_pin.sym} 180 1200 0 0 {name=l141 lab=ptr3}
C {lab_pin.sym} 220 1170 0 1 {name=l142 lab=h3_n1}
C {lab_pin.sym} 220 1200 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 220 1230 0 1 {name=l144 lab=h3_n2}
C {nfet_lvt.sym} 400 1200 0 0 {name=Nh3n3 l=20n nfin=1}
C {lab_pin.sym} 380 1200 0 0 {name=l145 lab=ptr2}
C {lab_pin.sym} 420 1170 0 1 {name=l146 lab=h3_n2}
C {lab_pin.sym} 420 1200 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 420 1230 0 1 {name=l148 lab=vss}
C {pfet_lvt.sym} 600 1200 0 0 {name=Nh3p1 l=20n nfin=1}
C {lab_pin.sym} 580 1200 0 0 {name=l149 lab=ptr4_b}
C {lab_pin.sym} 620 1170 0 1 {name=l150 lab=high_b3}
C {lab_pin.sym} 620 1200 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l152 lab=vdd}
C {pfet_lvt.sym} 800 1200 0 0 {name=Nh3p2 l=20n nfin=1}
C {lab_pin.sym} 780 1200 0 0 {name=l153 lab=ptr3}
C {lab_pin.sym} 820 1170 0 1 {name=l154 lab=high_b3}
C {lab_pin.sym} 820 1200 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=l156 lab=vdd}
C {pfet_lvt.sym} 1000 1200 0 0 {name=Nh3p3 l=20n nfin=1}
C {lab_pin.sym} 980 1200 0 0 {name=l157 lab=ptr2}
C {lab_pin.sym} 1020 1170 0 1 {name=l158 lab=high_b3}
C {lab_pin.sym} 1020 1200 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l160 lab=vdd}
T {high_b4} 0 1400 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1500 0 0 {name=Nh4n1 l=20n nfin=1}
C {lab_pin.sym} -20 1500 0 0 {name=l161 lab=ptr4}
C {lab_pin.sym} 20 1470 0 1 {name=l162 lab=high_b4}
C {lab_pin.sym} 20 1500 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1530 0 1 {name=l164 lab=h4_n1}
C {nfet_lvt.sym} 200 1500 0 0 {name=Nh4n2 l=20n nfin=1}
C {lab_pin.sym} 180 1500 0 0 {name=l165 lab=ptr3_b}
C {lab_pin.sym} 220 1470 0 1 {name=l166 lab=h4_n1}
C {lab_pin.sym} 220 1500 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 220 1530 0 1 {name=l168 lab=h4_n2}
C {nfet_lvt.sym} 400 1500 0 0 {name=Nh4n3 l=20n nfin=1}
C {lab_pin.sym} 380 1500 0 0 {name=l169 lab=ptr2_b}
C {lab_pin.sym} 420 1470 0 1 {name=l170 lab=h4_n2}
C {lab_pin.sym} 420 1500 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 420 1530 0 1 {name=l172 lab=vss}
C {pfet_lvt.sym} 600 1500 0 0 {name=Nh4p1 l=20n nfin=1}
C {lab_pin.sym} 580 1500 0 0 {name=l173 lab=ptr4}
C {lab_pin.sym} 620 1470 0 1 {name=l174 lab=high_b4}
C {lab_pin.sym} 620 1500 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 620 1530 0 1 {name=l176 lab=vdd}
C {pfet_lvt.sym} 800 1500 0 0 {name=Nh4p2 l=20n nfin=1}
C {lab_pin.sym} 780 1500 0 0 {name=l177 lab=ptr3_b}
C {lab_pin.sym} 820 1470 0 1 {name=l178 lab=high_b4}
C {lab_pin.sym} 820 1500 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 820 1530 0 1 {name=l180 lab=vdd}
C {pfet_lvt.sym} 1000 1500 0 0 {name=Nh4p3 l=20n nfin=1}
C {lab_pin.sym} 980 1500 0 0 {name=l181 lab=ptr2_b}
C {lab_pin.sym} 1020 1470 0 1 {name=l182 lab=high_b4}
C {lab_pin.sym} 1020 1500 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1020 1530 0 1 {name=l184 lab=vdd}
T {wrap_b: low for codes 20 to 31} 0 1700 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1800 0 0 {name=Nwn1 l=20n nfin=1}
C {lab_pin.sym} -20 1800 0 0 {name=l185 lab=ptr4}
C {lab_pin.sym} 20 1770 0 1 {name=l186 lab=wrap_b}
C {lab_pin.sym} 20 1800 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1830 0 1 {name=l188 lab=wrap_n}
C {nfet_lvt.sym} 200 1800 0 0 {name=Nwn2 l=20n nfin=1}
C {lab_pin.sym} 180 1800 0 0 {name=l189 lab=ptr3}
C {lab_pin.sym} 220 1770 0 1 {name=l190 lab=wrap_n}
C {lab_pin.sym} 220 1800 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 220 1830 0 1 {name=l192 lab=vss}
C {nfet_lvt.sym} 400 1800 0 0 {name=Nwn3 l=20n nfin=1}
C {lab_pin.sym} 380 1800 0 0 {name=l193 lab=ptr2}
C {lab_pin.sym} 420 1770 0 1 {name=l194 lab=wrap_n}
C {lab_pin.sym} 420 1800 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 1830 0 1 {name=l196 lab=vss}
C {pfet_lvt.sym} 600 1800 0 0 {name=Nwp1 l=20n nfin=1}
C {lab_pin.sym} 580 1800 0 0 {name=l197 lab=ptr4}
C {lab_pin.sym} 620 1770 0 1 {name=l198 lab=wrap_b}
C {lab_pin.sym} 620 1800 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l200 lab=vdd}
C {pfet_lvt.sym} 800 1800 0 0 {name=Nwp2 l=20n nfin=1}
C {lab_pin.sym} 780 1800 0 0 {name=l201 lab=ptr3}
C {lab_pin.sym} 820 1770 0 1 {name=l202 lab=wrap_p}
C {lab_pin.sym} 820 1800 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l204 lab=vdd}
C {pfet_lvt.sym} 1000 1800 0 0 {name=Nwp3 l=20n nfin=1}
C {lab_pin.sym} 980 1800 0 0 {name=l205 lab=ptr2}
C {lab_pin.sym} 1020 1770 0 1 {name=l206 lab=wrap_b}
C {lab_pin.sym} 1020 1800 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1020 1830 0 1 {name=l208 lab=wrap_p}
T {low_b0: codes 0, 4, 8, 12, 16 and 20 to 31} 0 2000 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2100 0 0 {name=Nl0n1 l=20n nfin=1}
C {lab_pin.sym} -20 2100 0 0 {name=l209 lab=ptr1_b}
C {lab_pin.sym} 20 2070 0 1 {name=l210 lab=low_b0}
C {lab_pin.sym} 20 2100 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l212 lab=l0_n1}
C {nfet_lvt.sym} 200 2100 0 0 {name=Nl0n2 l=20n nfin=1}
C {lab_pin.sym} 180 2100 0 0 {name=l213 lab=ptr0_b}
C {lab_pin.sym} 220 2070 0 1 {name=l214 lab=l0_n1}
C {lab_pin.sym} 220 2100 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 220 2130 0 1 {name=l216 lab=vss}
C {nfet_lvt.sym} 400 2100 0 0 {name=Nl0n3 l=20n nfin=1}
C {lab_pin.sym} 380 2100 0 0 {name=l217 lab=ptr4}
C {lab_pin.sym} 420 2070 0 1 {name=l218 lab=low_b0}
C {lab_pin.sym} 420 2100 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l220 lab=l0_n2}
C {nfet_lvt.sym} 600 2100 0 0 {name=Nl0n4 l=20n nfin=1}
C {lab_pin.sym} 580 2100 0 0 {name=l221 lab=ptr3}
C {lab_pin.sym} 620 2070 0 1 {name=l222 lab=l0_n2}
C {lab_pin.sym} 620 2100 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 620 2130 0 1 {name=l224 lab=vss}
C {nfet_lvt.sym} 800 2100 0 0 {name=Nl0n5 l=20n nfin=1}
C {lab_pin.sym} 780 2100 0 0 {name=l225 lab=ptr2}
C {lab_pin.sym} 820 2070 0 1 {name=l226 lab=l0_n2}
C {lab_pin.sym} 820 2100 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l228 lab=vss}
C {pfet_lvt.sym} 1000 2100 0 0 {name=Nl0p1 l=20n nfin=1}
C {lab_pin.sym} 980 2100 0 0 {name=l229 lab=ptr1_b}
C {lab_pin.sym} 1020 2070 0 1 {name=l230 lab=l0_p1}
C {lab_pin.sym} 1020 2100 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1020 2130 0 1 {name=l232 lab=vdd}
C {pfet_lvt.sym} 1200 2100 0 0 {name=Nl0p2 l=20n nfin=1}
C {lab_pin.sym} 1180 2100 0 0 {name=l233 lab=ptr0_b}
C {lab_pin.sym} 1220 2070 0 1 {name=l234 lab=l0_p1}
C {lab_pin.sym} 1220 2100 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1220 2130 0 1 {name=l236 lab=vdd}
C {pfet_lvt.sym} 1400 2100 0 0 {name=Nl0p3 l=20n nfin=1}
C {lab_pin.sym} 1380 2100 0 0 {name=l237 lab=ptr4}
C {lab_pin.sym} 1420 2070 0 1 {name=l238 lab=low_b0}
C {lab_pin.sym} 1420 2100 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1420 2130 0 1 {name=l240 lab=l0_p1}
C {pfet_lvt.sym} 1600 2100 0 0 {name=Nl0p4 l=20n nfin=1}
C {lab_pin.sym} 1580 2100 0 0 {name=l241 lab=ptr3}
C {lab_pin.sym} 1620 2070 0 1 {name=l242 lab=l0_p2}
C {lab_pin.sym} 1620 2100 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1620 2130 0 1 {name=l244 lab=l0_p1}
C {pfet_lvt.sym} 1800 2100 0 0 {name=Nl0p5 l=20n nfin=1}
C {lab_pin.sym} 1780 2100 0 0 {name=l245 lab=ptr2}
C {lab_pin.sym} 1820 2070 0 1 {name=l246 lab=low_b0}
C {lab_pin.sym} 1820 2100 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1820 2130 0 1 {name=l248 lab=l0_p2}
T {low_b1: codes 1 mod 4 below 20} 0 2300 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2400 0 0 {name=Nl1n1 l=20n nfin=1}
C {lab_pin.sym} -20 2400 0 0 {name=l249 lab=ptr1_b}
C {lab_pin.sym} 20 2370 0 1 {name=l250 lab=low_b1}
C {lab_pin.sym} 20 2400 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=l252 lab=l1_n1}
C {nfet_lvt.sym} 200 2400 0 0 {name=Nl1n2 l=20n nfin=1}
C {lab_pin.sym} 180 2400 0 0 {name=l253 lab=ptr0}
C {lab_pin.sym} 220 2370 0 1 {name=l254 lab=l1_n1}
C {lab_pin.sym} 220 2400 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 220 2430 0 1 {name=l256 lab=l1_n2}
C {nfet_lvt.sym} 400 2400 0 0 {name=Nl1n3 l=20n nfin=1}
C {lab_pin.sym} 380 2400 0 0 {name=l257 lab=wrap_b}
C {lab_pin.sym} 420 2370 0 1 {name=l258 lab=l1_n2}
C {lab_pin.sym} 420 2400 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 420 2430 0 1 {name=l260 lab=vss}
C {pfet_lvt.sym} 600 2400 0 0 {name=Nl1p1 l=20n nfin=1}
C {lab_pin.sym} 580 2400 0 0 {name=l261 lab=ptr1_b}
C {lab_pin.sym} 620 2370 0 1 {name=l262 lab=low_b1}
C {lab_pin.sym} 620 2400 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 620 2430 0 1 {name=l264 lab=vdd}
C {pfet_lvt.sym} 800 2400 0 0 {name=Nl1p2 l=20n nfin=1}
C {lab_pin.sym} 780 2400 0 0 {name=l265 lab=ptr0}
C {lab_pin.sym} 820 2370 0 1 {name=l266 lab=low_b1}
C {lab_pin.sym} 820 2400 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 820 2430 0 1 {name=l268 lab=vdd}
C {pfet_lvt.sym} 1000 2400 0 0 {name=Nl1p3 l=20n nfin=1}
C {lab_pin.sym} 980 2400 0 0 {name=l269 lab=wrap_b}
C {lab_pin.sym} 1020 2370 0 1 {name=l270 lab=low_b1}
C {lab_pin.sym} 1020 2400 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1020 2430 0 1 {name=l272 lab=vdd}
T {low_b2} 0 2600 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2700 0 0 {name=Nl2n1 l=20n nfin=1}
C {lab_pin.sym} -20 2700 0 0 {name=l273 lab=ptr1}
C {lab_pin.sym} 20 2670 0 1 {name=l274 lab=low_b2}
C {lab_pin.sym} 20 2700 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 20 2730 0 1 {name=l276 lab=l2_n1}
C {nfet_lvt.sym} 200 2700 0 0 {name=Nl2n2 l=20n nfin=1}
C {lab_pin.sym} 180 2700 0 0 {name=l277 lab=ptr0_b}
C {lab_pin.sym} 220 2670 0 1 {name=l278 lab=l2_n1}
C {lab_pin.sym} 220 2700 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 220 2730 0 1 {name=l280 lab=l2_n2}
C {nfet_lvt.sym} 400 2700 0 0 {name=Nl2n3 l=20n nfin=1}
C {lab_pin.sym} 380 2700 0 0 {name=l281 lab=wrap_b}
C {lab_pin.sym} 420 2670 0 1 {name=l282 lab=l2_n2}
C {lab_pin.sym} 420 2700 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 420 2730 0 1 {name=l284 lab=vss}
C {pfet_lvt.sym} 600 2700 0 0 {name=Nl2p1 l=20n nfin=1}
C {lab_pin.sym} 580 2700 0 0 {name=l285 lab=ptr1}
C {lab_pin.sym} 620 2670 0 1 {name=l286 lab=low_b2}
C {lab_pin.sym} 620 2700 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 620 2730 0 1 {name=l288 lab=vdd}
C {pfet_lvt.sym} 800 2700 0 0 {name=Nl2p2 l=20n nfin=1}
C {lab_pin.sym} 780 2700 0 0 {name=l289 lab=ptr0_b}
C {lab_pin.sym} 820 2670 0 1 {name=l290 lab=low_b2}
C {lab_pin.sym} 820 2700 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 820 2730 0 1 {name=l292 lab=vdd}
C {pfet_lvt.sym} 1000 2700 0 0 {name=Nl2p3 l=20n nfin=1}
C {lab_pin.sym} 980 2700 0 0 {name=l293 lab=wrap_b}
C {lab_pin.sym} 1020 2670 0 1 {name=l294 lab=low_b2}
C {lab_pin.sym} 1020 2700 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1020 2730 0 1 {name=l296 lab=vdd}
T {low_b3} 0 2900 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 3000 0 0 {name=Nl3n1 l=20n nfin=1}
C {lab_pin.sym} -20 3000 0 0 {name=l297 lab=ptr1}
C {lab_pin.sym} 20 2970 0 1 {name=l298 lab=low_b3}
C {lab_pin.sym} 20 3000 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 20 3030 0 1 {name=l300 lab=l3_n1}
C {nfet_lvt.sym} 200 3000 0 0 {name=Nl3n2 l=20n nfin=1}
C {lab_pin.sym} 180 3000 0 0 {name=l301 lab=ptr0}
C {lab_pin.sym} 220 2970 0 1 {name=l302 lab=l3_n1}
C {lab_pin.sym} 220 3000 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 220 3030 0 1 {name=l304 lab=l3_n2}
C {nfet_lvt.sym} 400 3000 0 0 {name=Nl3n3 l=20n nfin=1}
C {lab_pin.sym} 380 3000 0 0 {name=l305 lab=wrap_b}
C {lab_pin.sym} 420 2970 0 1 {name=l306 lab=l3_n2}
C {lab_pin.sym} 420 3000 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 420 3030 0 1 {name=l308 lab=vss}
C {pfet_lvt.sym} 600 3000 0 0 {name=Nl3p1 l=20n nfin=1}
C {lab_pin.sym} 580 3000 0 0 {name=l309 lab=ptr1}
C {lab_pin.sym} 620 2970 0 1 {name=l310 lab=low_b3}
C {lab_pin.sym} 620 3000 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 620 3030 0 1 {name=l312 lab=vdd}
C {pfet_lvt.sym} 800 3000 0 0 {name=Nl3p2 l=20n nfin=1}
C {lab_pin.sym} 780 3000 0 0 {name=l313 lab=ptr0}
C {lab_pin.sym} 820 2970 0 1 {name=l314 lab=low_b3}
C {lab_pin.sym} 820 3000 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 820 3030 0 1 {name=l316 lab=vdd}
C {pfet_lvt.sym} 1000 3000 0 0 {name=Nl3p3 l=20n nfin=1}
C {lab_pin.sym} 980 3000 0 0 {name=l317 lab=wrap_b}
C {lab_pin.sym} 1020 2970 0 1 {name=l318 lab=low_b3}
C {lab_pin.sym} 1020 3000 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1020 3030 0 1 {name=l320 lab=vdd}
T {load latch: load is sampled while clk_div is low, so the strobe is one whole high phase of clk_div} 0 3200 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 3300 0 0 {name=Nm1 l=20n nfin=1}
C {lab_pin.sym} -20 3300 0 0 {name=l321 lab=load}
C {lab_pin.sym} 20 3270 0 1 {name=l322 lab=load_p}
C {lab_pin.sym} 20 3300 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 20 3330 0 1 {name=l324 lab=vdd}
T {nfin=1: load settles a clock before it is needed} 40 3340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 3300 0 0 {name=Nm2 l=20n nfin=1}
C {lab_pin.sym} 680 3300 0 0 {name=l325 lab=clk_div}
C {lab_pin.sym} 720 3270 0 1 {name=l326 lab=load_m}
C {lab_pin.sym} 720 3300 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 720 3330 0 1 {name=l328 lab=load_p}
C {nfet_lvt.sym} 900 3300 0 0 {name=Nm3 l=20n nfin=1}
C {lab_pin.sym} 880 3300 0 0 {name=l329 lab=clk_div_b}
C {lab_pin.sym} 920 3270 0 1 {name=l330 lab=load_m}
C {lab_pin.sym} 920 3300 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 920 3330 0 1 {name=l332 lab=load_n}
C {nfet_lvt.sym} 1100 3300 0 0 {name=Nm4 l=20n nfin=1}
C {lab_pin.sym} 1080 3300 0 0 {name=l333 lab=load}
C {lab_pin.sym} 1120 3270 0 1 {name=l334 lab=load_n}
C {lab_pin.sym} 1120 3300 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1120 3330 0 1 {name=l336 lab=vss}
C {pfet_lvt.sym} 1300 3300 0 0 {name=Nm5 l=20n nfin=1}
C {lab_pin.sym} 1280 3300 0 0 {name=l337 lab=rst}
C {lab_pin.sym} 1320 3270 0 1 {name=l338 lab=hold_s}
C {lab_pin.sym} 1320 3300 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1320 3330 0 1 {name=l340 lab=vdd}
C {pfet_lvt.sym} 1500 3300 0 0 {name=Nm6 l=20n nfin=1}
C {lab_pin.sym} 1480 3300 0 0 {name=l341 lab=load_m}
C {lab_pin.sym} 1520 3270 0 1 {name=l342 lab=load_hold}
C {lab_pin.sym} 1520 3300 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1520 3330 0 1 {name=l344 lab=hold_s}
C {nfet_lvt.sym} 1700 3300 0 0 {name=Nm7 l=20n nfin=1}
C {lab_pin.sym} 1680 3300 0 0 {name=l345 lab=load_m}
C {lab_pin.sym} 1720 3270 0 1 {name=l346 lab=load_hold}
C {lab_pin.sym} 1720 3300 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1720 3330 0 1 {name=l348 lab=vss}
C {nfet_lvt.sym} 1900 3300 0 0 {name=Nm8 l=20n nfin=1}
C {lab_pin.sym} 1880 3300 0 0 {name=l349 lab=rst}
C {lab_pin.sym} 1920 3270 0 1 {name=l350 lab=load_hold}
C {lab_pin.sym} 1920 3300 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1920 3330 0 1 {name=l352 lab=vss}
C {pfet_lvt.sym} 2100 3300 0 0 {name=Nm9 l=20n nfin=1}
C {lab_pin.sym} 2080 3300 0 0 {name=l353 lab=load_hold}
C {lab_pin.sym} 2120 3270 0 1 {name=l354 lab=back_p}
C {lab_pin.sym} 2120 3300 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2120 3330 0 1 {name=l356 lab=vdd}
C {pfet_lvt.sym} 2300 3300 0 0 {name=Nm10 l=20n nfin=1}
C {lab_pin.sym} 2280 3300 0 0 {name=l357 lab=clk_div_b}
C {lab_pin.sym} 2320 3270 0 1 {name=l358 lab=load_m}
C {lab_pin.sym} 2320 3300 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2320 3330 0 1 {name=l360 lab=back_p}
C {nfet_lvt.sym} 2500 3300 0 0 {name=Nm11 l=20n nfin=1}
C {lab_pin.sym} 2480 3300 0 0 {name=l361 lab=clk_div}
C {lab_pin.sym} 2520 3270 0 1 {name=l362 lab=load_m}
C {lab_pin.sym} 2520 3300 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 2520 3330 0 1 {name=l364 lab=back_n}
C {nfet_lvt.sym} 2700 3300 0 0 {name=Nm12 l=20n nfin=1}
C {lab_pin.sym} 2680 3300 0 0 {name=l365 lab=load_hold}
C {lab_pin.sym} 2720 3270 0 1 {name=l366 lab=back_n}
C {lab_pin.sym} 2720 3300 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2720 3330 0 1 {name=l368 lab=vss}
C {pfet_lvt.sym} 2900 3300 0 0 {name=Nm13 l=20n nfin=1}
C {lab_pin.sym} 2880 3300 0 0 {name=l369 lab=load_hold}
C {lab_pin.sym} 2920 3270 0 1 {name=l370 lab=load_hold_b}
C {lab_pin.sym} 2920 3300 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2920 3330 0 1 {name=l372 lab=vdd}
C {nfet_lvt.sym} 3100 3300 0 0 {name=Nm14 l=20n nfin=1}
C {lab_pin.sym} 3080 3300 0 0 {name=l373 lab=load_hold}
C {lab_pin.sym} 3120 3270 0 1 {name=l374 lab=load_hold_b}
C {lab_pin.sym} 3120 3300 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 3120 3330 0 1 {name=l376 lab=vss}
T {strobe: high for the clk_div high phase after load, clocked from clk_div_b a stage ahead of clk_div} 0 3500 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 3600 0 0 {name=Ns1 l=20n nfin=6}
C {lab_pin.sym} -20 3600 0 0 {name=l377 lab=load_hold_b}
C {lab_pin.sym} 20 3570 0 1 {name=l378 lab=strobe_s}
C {lab_pin.sym} 20 3600 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 20 3630 0 1 {name=l380 lab=vdd}
T {nfin=6: the strobe reaches twenty register bits (40 nmos and 20 pmos fins) and its rise starts every selection} 40 3640 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 3600 0 0 {name=Ns2 l=20n nfin=6}
C {lab_pin.sym} 680 3600 0 0 {name=l381 lab=clk_div_b}
C {lab_pin.sym} 720 3570 0 1 {name=l382 lab=strobe}
C {lab_pin.sym} 720 3600 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 720 3630 0 1 {name=l384 lab=strobe_s}
C {nfet_lvt.sym} 900 3600 0 0 {name=Ns3 l=20n nfin=2}
C {lab_pin.sym} 880 3600 0 0 {name=l385 lab=clk_div_b}
C {lab_pin.sym} 920 3570 0 1 {name=l386 lab=strobe}
C {lab_pin.sym} 920 3600 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 920 3630 0 1 {name=l388 lab=vss}
T {nfin=2: the strobe's fall is not timed} 940 3640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1600 3600 0 0 {name=Ns4 l=20n nfin=2}
C {lab_pin.sym} 1580 3600 0 0 {name=l389 lab=load_hold_b}
C {lab_pin.sym} 1620 3570 0 1 {name=l390 lab=strobe}
C {lab_pin.sym} 1620 3600 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 1620 3630 0 1 {name=l392 lab=vss}
C {pfet_lvt.sym} 1800 3600 0 0 {name=Ns5 l=20n nfin=4}
C {lab_pin.sym} 1780 3600 0 0 {name=l393 lab=strobe}
C {lab_pin.sym} 1820 3570 0 1 {name=l394 lab=strobe_b}
C {lab_pin.sym} 1820 3600 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 1820 3630 0 1 {name=l396 lab=vdd}
T {nfin=4: strobe_b reaches forty fins and only deselects} 1840 3640 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2500 3600 0 0 {name=Ns6 l=20n nfin=4}
C {lab_pin.sym} 2480 3600 0 0 {name=l397 lab=strobe}
C {lab_pin.sym} 2520 3570 0 1 {name=l398 lab=strobe_b}
C {lab_pin.sym} 2520 3600 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 2520 3630 0 1 {name=l400 lab=vss}
C {capa.sym} 0 3900 0 0 {name=C1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l401 lab=ptr4_b}
C {lab_pin.sym} 0 3930 0 0 {name=l402 lab=vss}
C {capa.sym} 150 3900 0 0 {name=C2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 150 3870 0 0 {name=l403 lab=ptr3_b}
C {lab_pin.sym} 150 3930 0 0 {name=l404 lab=vss}
C {capa.sym} 300 3900 0 0 {name=C3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 3870 0 0 {name=l405 lab=ptr2_b}
C {lab_pin.sym} 300 3930 0 0 {name=l406 lab=vss}
C {capa.sym} 450 3900 0 0 {name=C4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 450 3870 0 0 {name=l407 lab=ptr1_b}
C {lab_pin.sym} 450 3930 0 0 {name=l408 lab=vss}
C {capa.sym} 600 3900 0 0 {name=C5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 3870 0 0 {name=l409 lab=ptr0_b}
C {lab_pin.sym} 600 3930 0 0 {name=l410 lab=vss}
C {capa.sym} 750 3900 0 0 {name=C6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 750 3870 0 0 {name=l411 lab=h0_n1}
C {lab_pin.sym} 750 3930 0 0 {name=l412 lab=vss}
C {capa.sym} 900 3900 0 0 {name=C7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 3870 0 0 {name=l413 lab=h0_n2}
C {lab_pin.sym} 900 3930 0 0 {name=l414 lab=vss}
C {capa.sym} 1050 3900 0 0 {name=C8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1050 3870 0 0 {name=l415 lab=h0_n3}
C {lab_pin.sym} 1050 3930 0 0 {name=l416 lab=vss}
C {capa.sym} 1200 3900 0 0 {name=C9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l417 lab=h0_p1}
C {lab_pin.sym} 1200 3930 0 0 {name=l418 lab=vss}
C {capa.sym} 1350 3900 0 0 {name=C10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1350 3870 0 0 {name=l419 lab=h0_p2}
C {lab_pin.sym} 1350 3930 0 0 {name=l420 lab=vss}
C {capa.sym} 1500 3900 0 0 {name=C11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 3870 0 0 {name=l421 lab=h1_n1}
C {lab_pin.sym} 1500 3930 0 0 {name=l422 lab=vss}
C {capa.sym} 1650 3900 0 0 {name=C12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1650 3870 0 0 {name=l423 lab=h1_n2}
C {lab_pin.sym} 1650 3930 0 0 {name=l424 lab=vss}
C {capa.sym} 1800 3900 0 0 {name=C13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 3870 0 0 {name=l425 lab=h2_n1}
C {lab_pin.sym} 1800 3930 0 0 {name=l426 lab=vss}
C {capa.sym} 1950 3900 0 0 {name=C14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1950 3870 0 0 {name=l427 lab=h2_n2}
C {lab_pin.sym} 1950 3930 0 0 {name=l428 lab=vss}
C {capa.sym} 2100 3900 0 0 {name=C15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 3870 0 0 {name=l429 lab=h3_n1}
C {lab_pin.sym} 2100 3930 0 0 {name=l430 lab=vss}
C {capa.sym} 2250 3900 0 0 {name=C16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2250 3870 0 0 {name=l431 lab=h3_n2}
C {lab_pin.sym} 2250 3930 0 0 {name=l432 lab=vss}
C {capa.sym} 2400 3900 0 0 {name=C17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 3870 0 0 {name=l433 lab=h4_n1}
C {lab_pin.sym} 2400 3930 0 0 {name=l434 lab=vss}
C {capa.sym} 2550 3900 0 0 {name=C18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2550 3870 0 0 {name=l435 lab=h4_n2}
C {lab_pin.sym} 2550 3930 0 0 {name=l436 lab=vss}
C {capa.sym} 2700 3900 0 0 {name=C19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2700 3870 0 0 {name=l437 lab=wrap_b}
C {lab_pin.sym} 2700 3930 0 0 {name=l438 lab=vss}
C {capa.sym} 2850 3900 0 0 {name=C20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2850 3870 0 0 {name=l439 lab=wrap_n}
C {lab_pin.sym} 2850 3930 0 0 {name=l440 lab=vss}
C {capa.sym} 0 4050 0 0 {name=C21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 4020 0 0 {name=l441 lab=wrap_p}
C {lab_pin.sym} 0 4080 0 0 {name=l442 lab=vss}
C {capa.sym} 150 4050 0 0 {name=C22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 150 4020 0 0 {name=l443 lab=l0_n1}
C {lab_pin.sym} 150 4080 0 0 {name=l444 lab=vss}
C {capa.sym} 300 4050 0 0 {name=C23 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 4020 0 0 {name=l445 lab=l0_n2}
C {lab_pin.sym} 300 4080 0 0 {name=l446 lab=vss}
C {capa.sym} 450 4050 0 0 {name=C24 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 450 4020 0 0 {name=l447 lab=l0_p1}
C {lab_pin.sym} 450 4080 0 0 {name=l448 lab=vss}
C {capa.sym} 600 4050 0 0 {name=C25 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 4020 0 0 {name=l449 lab=l0_p2}
C {lab_pin.sym} 600 4080 0 0 {name=l450 lab=vss}
C {capa.sym} 750 4050 0 0 {name=C26 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 750 4020 0 0 {name=l451 lab=l1_n1}
C {lab_pin.sym} 750 4080 0 0 {name=l452 lab=vss}
C {capa.sym} 900 4050 0 0 {name=C27 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 4020 0 0 {name=l453 lab=l1_n2}
C {lab_pin.sym} 900 4080 0 0 {name=l454 lab=vss}
C {capa.sym} 1050 4050 0 0 {name=C28 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1050 4020 0 0 {name=l455 lab=l2_n1}
C {lab_pin.sym} 1050 4080 0 0 {name=l456 lab=vss}
C {capa.sym} 1200 4050 0 0 {name=C29 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 4020 0 0 {name=l457 lab=l2_n2}
C {lab_pin.sym} 1200 4080 0 0 {name=l458 lab=vss}
C {capa.sym} 1350 4050 0 0 {name=C30 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1350 4020 0 0 {name=l459 lab=l3_n1}
C {lab_pin.sym} 1350 4080 0 0 {name=l460 lab=vss}
C {capa.sym} 1500 4050 0 0 {name=C31 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 4020 0 0 {name=l461 lab=l3_n2}
C {lab_pin.sym} 1500 4080 0 0 {name=l462 lab=vss}
C {capa.sym} 1650 4050 0 0 {name=C32 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1650 4020 0 0 {name=l463 lab=load_p}
C {lab_pin.sym} 1650 4080 0 0 {name=l464 lab=vss}
C {capa.sym} 1800 4050 0 0 {name=C33 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 4020 0 0 {name=l465 lab=load_m}
C {lab_pin.sym} 1800 4080 0 0 {name=l466 lab=vss}
C {capa.sym} 1950 4050 0 0 {name=C34 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1950 4020 0 0 {name=l467 lab=load_n}
C {lab_pin.sym} 1950 4080 0 0 {name=l468 lab=vss}
C {capa.sym} 2100 4050 0 0 {name=C35 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 4020 0 0 {name=l469 lab=hold_s}
C {lab_pin.sym} 2100 4080 0 0 {name=l470 lab=vss}
C {capa.sym} 2250 4050 0 0 {name=C36 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2250 4020 0 0 {name=l471 lab=load_hold}
C {lab_pin.sym} 2250 4080 0 0 {name=l472 lab=vss}
C {capa.sym} 2400 4050 0 0 {name=C37 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 4020 0 0 {name=l473 lab=back_p}
C {lab_pin.sym} 2400 4080 0 0 {name=l474 lab=vss}
C {capa.sym} 2550 4050 0 0 {name=C38 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2550 4020 0 0 {name=l475 lab=back_n}
C {lab_pin.sym} 2550 4080 0 0 {name=l476 lab=vss}
C {capa.sym} 2700 4050 0 0 {name=C39 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2700 4020 0 0 {name=l477 lab=load_hold_b}
C {lab_pin.sym} 2700 4080 0 0 {name=l478 lab=vss}
C {capa.sym} 2850 4050 0 0 {name=C40 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2850 4020 0 0 {name=l479 lab=strobe_s}
C {lab_pin.sym} 2850 4080 0 0 {name=l480 lab=vss}
C {ipin.sym} 0 4500 0 0 {name=p1 lab=ptr4}
C {ipin.sym} 100 4500 0 0 {name=p2 lab=ptr3}
C {ipin.sym} 200 4500 0 0 {name=p3 lab=ptr2}
C {ipin.sym} 300 4500 0 0 {name=p4 lab=ptr1}
C {ipin.sym} 400 4500 0 0 {name=p5 lab=ptr0}
C {ipin.sym} 500 4500 0 0 {name=p6 lab=load}
C {ipin.sym} 600 4500 0 0 {name=p7 lab=rst}
C {ipin.sym} 700 4500 0 0 {name=p8 lab=clk_div}
C {ipin.sym} 800 4500 0 0 {name=p9 lab=clk_div_b}
C {opin.sym} 900 4500 0 0 {name=p10 lab=high_b0}
C {opin.sym} 1000 4500 0 0 {name=p11 lab=high_b1}
C {opin.sym} 1100 4500 0 0 {name=p12 lab=high_b2}
C {opin.sym} 1200 4500 0 0 {name=p13 lab=high_b3}
C {opin.sym} 1300 4500 0 0 {name=p14 lab=high_b4}
C {opin.sym} 1400 4500 0 0 {name=p15 lab=low_b0}
C {opin.sym} 1500 4500 0 0 {name=p16 lab=low_b1}
C {opin.sym} 1600 4500 0 0 {name=p17 lab=low_b2}
C {opin.sym} 1700 4500 0 0 {name=p18 lab=low_b3}
C {opin.sym} 1800 4500 0 0 {name=p19 lab=strobe}
C {opin.sym} 1900 4500 0 0 {name=p20 lab=strobe_b}
C {iopin.sym} 2000 4500 0 0 {name=p21 lab=vdd}
C {iopin.sym} 2100 4500 0 0 {name=p22 lab=vss}
