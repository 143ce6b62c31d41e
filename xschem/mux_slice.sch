v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decode bit: high when both predecoded lines of this phase are low} 0 -100 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 0 0 0 {name=Nd1 l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=high_b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=dec_s}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vdd}
T {nfin=1: the lines settle at least 120 ps before load rises, a clock ahead of the strobe} 40 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 0 0 0 {name=Nd2 l=20n nfin=1}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=low_b}
C {lab_pin.sym} 720 -30 0 1 {name=l6 lab=dec}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=dec_s}
C {nfet_lvt.sym} 900 0 0 0 {name=Nd3 l=20n nfin=1}
C {lab_pin.sym} 880 0 0 0 {name=l9 lab=high_b}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=dec}
C {lab_pin.sym} 920 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=vss}
C {nfet_lvt.sym} 1100 0 0 0 {name=Nd4 l=20n nfin=1}
C {lab_pin.sym} 1080 0 0 0 {name=l13 lab=low_b}
C {lab_pin.sym} 1120 -30 0 1 {name=l14 lab=dec}
C {lab_pin.sym} 1120 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l16 lab=vss}
T {pointer register bit: sel_b takes the inverse of dec while the strobe is high} 0 200 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 300 0 0 {name=Nr1 l=20n nfin=1}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=dec}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=reg_p}
C {lab_pin.sym} 20 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l20 lab=vdd}
T {nfin=1: deselection lands while the old phase is low, off the critical path} 40 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 300 0 0 {name=Nr2 l=20n nfin=1}
C {lab_pin.sym} 680 300 0 0 {name=l21 lab=strobe_b}
C {lab_pin.sym} 720 270 0 1 {name=l22 lab=sel_b}
C {lab_pin.sym} 720 300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l24 lab=reg_p}
C {nfet_lvt.sym} 900 300 0 0 {name=Nr3 l=20n nfin=2}
C {lab_pin.sym} 880 300 0 0 {name=l25 lab=strobe}
C {lab_pin.sym} 920 270 0 1 {name=l26 lab=sel_b}
C {lab_pin.sym} 920 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l28 lab=reg_n}
T {nfin=2: selection is the strobe's first edge through two devices, and the clock device sits next to sel_b so that dec has already discharged reg_n} 940 340 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1600 300 0 0 {name=Nr4 l=20n nfin=2}
C {lab_pin.sym} 1580 300 0 0 {name=l29 lab=dec}
C {lab_pin.sym} 1620 270 0 1 {name=l30 lab=reg_n}
C {lab_pin.sym} 1620 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l32 lab=vss}
T {register keeper, driven while the strobe is low; clear acts through its feedback gate} 0 500 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 600 0 0 {name=Nr5 l=20n nfin=1}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=clear}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=sel_s}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l36 lab=vdd}
T {nfin=1: keeper only; clear drives sel low through this gate, so it fights nothing} 40 640 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 700 600 0 0 {name=Nr6 l=20n nfin=1}
C {lab_pin.sym} 680 600 0 0 {name=l37 lab=sel_b}
C {lab_pin.sym} 720 570 0 1 {name=l38 lab=sel}
C {lab_pin.sym} 720 600 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 630 0 1 {name=l40 lab=sel_s}
C {nfet_lvt.sym} 900 600 0 0 {name=Nr7 l=20n nfin=1}
C {lab_pin.sym} 880 600 0 0 {name=l41 lab=sel_b}
C {lab_pin.sym} 920 570 0 1 {name=l42 lab=sel}
C {lab_pin.sym} 920 600 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 630 0 1 {name=l44 lab=vss}
C {nfet_lvt.sym} 1100 600 0 0 {name=Nr8 l=20n nfin=1}
C {lab_pin.sym} 1080 600 0 0 {name=l45 lab=clear}
C {lab_pin.sym} 1120 570 0 1 {name=l46 lab=sel}
C {lab_pin.sym} 1120 600 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 630 0 1 {name=l48 lab=vss}
C {pfet_lvt.sym} 1300 600 0 0 {name=Nr9 l=20n nfin=1}
C {lab_pin.sym} 1280 600 0 0 {name=l49 lab=sel}
C {lab_pin.sym} 1320 570 0 1 {name=l50 lab=keep_p}
C {lab_pin.sym} 1320 600 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l52 lab=vdd}
C {pfet_lvt.sym} 1500 600 0 0 {name=Nr10 l=20n nfin=1}
C {lab_pin.sym} 1480 600 0 0 {name=l53 lab=strobe}
C {lab_pin.sym} 1520 570 0 1 {name=l54 lab=sel_b}
C {lab_pin.sym} 1520 600 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l56 lab=keep_p}
C {nfet_lvt.sym} 1700 600 0 0 {name=Nr11 l=20n nfin=1}
C {lab_pin.sym} 1680 600 0 0 {name=l57 lab=strobe_b}
C {lab_pin.sym} 1720 570 0 1 {name=l58 lab=sel_b}
C {lab_pin.sym} 1720 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1720 630 0 1 {name=l60 lab=keep_n}
C {nfet_lvt.sym} 1900 600 0 0 {name=Nr12 l=20n nfin=1}
C {lab_pin.sym} 1880 600 0 0 {name=l61 lab=sel}
C {lab_pin.sym} 1920 570 0 1 {name=l62 lab=keep_n}
C {lab_pin.sym} 1920 600 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1920 630 0 1 {name=l64 lab=vss}
T {register preset: the strobe is held low through reset, so it fights only the keeper} 0 800 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 900 0 0 {name=Nr13 l=20n nfin=1}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=preset}
C {lab_pin.sym} 20 870 0 1 {name=l66 lab=sel_b}
C {lab_pin.sym} 20 900 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l68 lab=vss}
T {nfin=1: outpulls the keeper's two stacked pmos} 40 940 0 0 0.2 0.2 {}
T {enable latch: en takes the inverse of sel_b while the phase is low} 0 1100 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1200 0 0 {name=Ne1 l=20n nfin=1}
C {lab_pin.sym} -20 1200 0 0 {name=l69 lab=p}
C {lab_pin.sym} 20 1170 0 1 {name=l70 lab=p_b}
C {lab_pin.sym} 20 1200 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l72 lab=vdd}
T {nfin=1: clocks the latch's nmos side and keeper only} 40 1240 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 1200 0 0 {name=Ne2 l=20n nfin=1}
C {lab_pin.sym} 680 1200 0 0 {name=l73 lab=p}
C {lab_pin.sym} 720 1170 0 1 {name=l74 lab=p_b}
C {lab_pin.sym} 720 1200 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 720 1230 0 1 {name=l76 lab=vss}
C {pfet_lvt.sym} 900 1200 0 0 {name=Ne3 l=20n nfin=2}
C {lab_pin.sym} 880 1200 0 0 {name=l77 lab=sel_b}
C {lab_pin.sym} 920 1170 0 1 {name=l78 lab=en_p}
C {lab_pin.sym} 920 1200 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l80 lab=vdd}
T {nfin=2: a new enable rises through these two pmos, the phase's own edge opening the latch with no inverter between} 940 1240 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1600 1200 0 0 {name=Ne4 l=20n nfin=2}
C {lab_pin.sym} 1580 1200 0 0 {name=l81 lab=p}
C {lab_pin.sym} 1620 1170 0 1 {name=l82 lab=en}
C {lab_pin.sym} 1620 1200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l84 lab=en_p}
C {nfet_lvt.sym} 1800 1200 0 0 {name=Ne5 l=20n nfin=1}
C {lab_pin.sym} 1780 1200 0 0 {name=l85 lab=p_b}
C {lab_pin.sym} 1820 1170 0 1 {name=l86 lab=en}
C {lab_pin.sym} 1820 1200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 1230 0 1 {name=l88 lab=en_n}
T {nfin=1: the old enable falls while its phase is low for half a period} 1840 1240 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 2500 1200 0 0 {name=Ne6 l=20n nfin=1}
C {lab_pin.sym} 2480 1200 0 0 {name=l89 lab=sel_b}
C {lab_pin.sym} 2520 1170 0 1 {name=l90 lab=en_n}
C {lab_pin.sym} 2520 1200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 1230 0 1 {name=l92 lab=vss}
T {enable keeper, driven while the phase is high} 0 1400 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 1500 0 0 {name=Ne7 l=20n nfin=1}
C {lab_pin.sym} -20 1500 0 0 {name=l93 lab=en}
C {lab_pin.sym} 20 1470 0 1 {name=l94 lab=en_b}
C {lab_pin.sym} 20 1500 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l96 lab=vdd}
T {nfin=1: keeper only} 40 1540 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 1500 0 0 {name=Ne8 l=20n nfin=1}
C {lab_pin.sym} 680 1500 0 0 {name=l97 lab=en}
C {lab_pin.sym} 720 1470 0 1 {name=l98 lab=en_b}
C {lab_pin.sym} 720 1500 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 720 1530 0 1 {name=l100 lab=vss}
C {pfet_lvt.sym} 900 1500 0 0 {name=Ne9 l=20n nfin=1}
C {lab_pin.sym} 880 1500 0 0 {name=l101 lab=en_b}
C {lab_pin.sym} 920 1470 0 1 {name=l102 lab=hold_p}
C {lab_pin.sym} 920 1500 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 920 1530 0 1 {name=l104 lab=vdd}
C {pfet_lvt.sym} 1100 1500 0 0 {name=Ne10 l=20n nfin=1}
C {lab_pin.sym} 1080 1500 0 0 {name=l105 lab=p_b}
C {lab_pin.sym} 1120 1470 0 1 {name=l106 lab=en}
C {lab_pin.sym} 1120 1500 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1120 1530 0 1 {name=l108 lab=hold_p}
C {nfet_lvt.sym} 1300 1500 0 0 {name=Ne11 l=20n nfin=1}
C {lab_pin.sym} 1280 1500 0 0 {name=l109 lab=p}
C {lab_pin.sym} 1320 1470 0 1 {name=l110 lab=en}
C {lab_pin.sym} 1320 1500 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1530 0 1 {name=l112 lab=hold_n}
C {nfet_lvt.sym} 1500 1500 0 0 {name=Ne12 l=20n nfin=1}
C {lab_pin.sym} 1480 1500 0 0 {name=l113 lab=en_b}
C {lab_pin.sym} 1520 1470 0 1 {name=l114 lab=hold_n}
C {lab_pin.sym} 1520 1500 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1530 0 1 {name=l116 lab=vss}
T {enable preset and clear: a stopped ring can hold the latch shut through reset} 0 1700 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 1800 0 0 {name=Ne13 l=20n nfin=2}
C {lab_pin.sym} -20 1800 0 0 {name=l117 lab=preset}
C {lab_pin.sym} 20 1770 0 1 {name=l118 lab=en_b}
C {lab_pin.sym} 20 1800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1830 0 1 {name=l120 lab=vss}
T {nfin=2: outpulls the keeper inverter's 1-fin pmos} 40 1840 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 1800 0 0 {name=Ne14 l=20n nfin=1}
C {lab_pin.sym} 680 1800 0 0 {name=l121 lab=clear}
C {lab_pin.sym} 720 1770 0 1 {name=l122 lab=en}
C {lab_pin.sym} 720 1800 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 720 1830 0 1 {name=l124 lab=vss}
T {nfin=1: outpulls the keeper's two stacked pmos} 740 1840 0 0 0.2 0.2 {}
T {gate on the phase: gated_b low while the phase is high and enabled} 0 2000 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 2100 0 0 {name=Ng1 l=20n nfin=2}
C {lab_pin.sym} -20 2100 0 0 {name=l125 lab=p}
C {lab_pin.sym} 20 2070 0 1 {name=l126 lab=gated_b}
C {lab_pin.sym} 20 2100 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l128 lab=gate_n}
T {nfin=2: the phase is on top of the stack, so the enabled path shares no charge; drives four tree stacks} 40 2140 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 700 2100 0 0 {name=Ng2 l=20n nfin=2}
C {lab_pin.sym} 680 2100 0 0 {name=l129 lab=en}
C {lab_pin.sym} 720 2070 0 1 {name=l130 lab=gate_n}
C {lab_pin.sym} 720 2100 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 720 2130 0 1 {name=l132 lab=vss}
C {pfet_lvt.sym} 900 2100 0 0 {name=Ng3 l=20n nfin=2}
C {lab_pin.sym} 880 2100 0 0 {name=l133 lab=p}
C {lab_pin.sym} 920 2070 0 1 {name=l134 lab=gated_b}
C {lab_pin.sym} 920 2100 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 920 2130 0 1 {name=l136 lab=vdd}
C {pfet_lvt.sym} 1100 2100 0 0 {name=Ng4 l=20n nfin=2}
C {lab_pin.sym} 1080 2100 0 0 {name=l137 lab=en}
C {lab_pin.sym} 1120 2070 0 1 {name=l138 lab=gated_b}
C {lab_pin.sym} 1120 2100 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1120 2130 0 1 {name=l140 lab=vdd}
C {capa.sym} 0 2400 0 0 {name=C1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l141 lab=dec_s}
C {lab_pin.sym} 0 2430 0 0 {name=l142 lab=vss}
C {capa.sym} 150 2400 0 0 {name=C2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 150 2370 0 0 {name=l143 lab=dec}
C {lab_pin.sym} 150 2430 0 0 {name=l144 lab=vss}
C {capa.sym} 300 2400 0 0 {name=C3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 2370 0 0 {name=l145 lab=reg_p}
C {lab_pin.sym} 300 2430 0 0 {name=l146 lab=vss}
C {capa.sym} 450 2400 0 0 {name=C4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 450 2370 0 0 {name=l147 lab=sel_b}
C {lab_pin.sym} 450 2430 0 0 {name=l148 lab=vss}
C {capa.sym} 600 2400 0 0 {name=C5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l149 lab=reg_n}
C {lab_pin.sym} 600 2430 0 0 {name=l150 lab=vss}
C {capa.sym} 750 2400 0 0 {name=C6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 750 2370 0 0 {name=l151 lab=sel_s}
C {lab_pin.sym} 750 2430 0 0 {name=l152 lab=vss}
C {capa.sym} 900 2400 0 0 {name=C7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l153 lab=sel}
C {lab_pin.sym} 900 2430 0 0 {name=l154 lab=vss}
C {capa.sym} 1050 2400 0 0 {name=C8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1050 2370 0 0 {name=l155 lab=keep_p}
C {lab_pin.sym} 1050 2430 0 0 {name=l156 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=C9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l157 lab=keep_n}
C {lab_pin.sym} 1200 2430 0 0 {name=l158 lab=vss}
C {capa.sym} 1350 2400 0 0 {name=C10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1350 2370 0 0 {name=l159 lab=p_b}
C {lab_pin.sym} 1350 2430 0 0 {name=l160 lab=vss}
C {capa.sym} 1500 2400 0 0 {name=C11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l161 lab=en_p}
C {lab_pin.sym} 1500 2430 0 0 {name=l162 lab=vss}
C {capa.sym} 1650 2400 0 0 {name=C12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1650 2370 0 0 {name=l163 lab=en}
C {lab_pin.sym} 1650 2430 0 0 {name=l164 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=C13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l165 lab=en_n}
C {lab_pin.sym} 1800 2430 0 0 {name=l166 lab=vss}
C {capa.sym} 1950 2400 0 0 {name=C14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1950 2370 0 0 {name=l167 lab=en_b}
C {lab_pin.sym} 1950 2430 0 0 {name=l168 lab=vss}
C {capa.sym} 2100 2400 0 0 {name=C15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l169 lab=hold_p}
C {lab_pin.sym} 2100 2430 0 0 {name=l170 lab=vss}
C {capa.sym} 2250 2400 0 0 {name=C16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2250 2370 0 0 {name=l171 lab=hold_n}
C {lab_pin.sym} 2250 2430 0 0 {name=l172 lab=vss}
C {capa.sym} 2400 2400 0 0 {name=C17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l173 lab=gate_n}
C {lab_pin.sym} 2400 2430 0 0 {name=l174 lab=vss}
C {ipin.sym} 0 2700 0 0 {name=p1 lab=p}
C {ipin.sym} 100 2700 0 0 {name=p2 lab=high_b}
C {ipin.sym} 200 2700 0 0 {name=p3 lab=low_b}
C {ipin.sym} 300 2700 0 0 {name=p4 lab=preset}
C {ipin.sym} 400 2700 0 0 {name=p5 lab=clear}
C {ipin.sym} 500 2700 0 0 {name=p6 lab=strobe}
C {ipin.sym} 600 2700 0 0 {name=p7 lab=strobe_b}
C {opin.sym} 700 2700 0 0 {name=p8 lab=gated_b}
C {iopin.sym} 800 2700 0 0 {name=p9 lab=vdd}
C {iopin.sym} 900 2700 0 0 {name=p10 lab=vss}
