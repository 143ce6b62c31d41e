v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a pseudo-differential inverter pair between the ring's shared rails, cross-coupled keepers, and a bank of fifteen thermometer segments on each output; every device of 30 fins or more is drawn as fingers of 2 or 4 fins, so that each finger draws its own offset} 0 -200 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 0 0 0 0 {name=Ninp_p l=20n nfin=4 m=40}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vps}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {160 fins as 40 fingers of 4 at l=20n: the inverters set the ring's speed against the bank's capacitance; at 120 fins band 0 at vref_hi fell under 6.4 GHz at ss 125 C, with the speed spread over corners wider} -20 45 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 260 0 0 0 {name=Ninp_n l=20n nfin=4 m=40}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vns}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {pfet_lvt_m.sym} 520 0 0 0 {name=Ninn_p l=20n nfin=4 m=40}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vps}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {nfet_lvt_m.sym} 780 0 0 0 {name=Ninn_n l=20n nfin=4 m=40}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vns}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {pfet_lvt_m.sym} 1040 0 0 0 {name=Nkeepn_p l=40n nfin=2 m=30}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vps}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {60 fins as 30 fingers of 2 at l=40n: a quarter of the inverter's fins or more holds the differential mode; twice the minimum length for flicker} 1020 45 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 1300 0 0 0 {name=Nkeepn_n l=40n nfin=2 m=30}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vns}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {pfet_lvt_m.sym} 1560 0 0 0 {name=Nkeepp_p l=40n nfin=2 m=30}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=vps}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {nfet_lvt_m.sym} 1820 0 0 0 {name=Nkeepp_n l=40n nfin=2 m=30}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vns}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {nfet_lvt.sym} 0 200 0 0 {name=Nseg_outp0 l=20n nfin=4}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=seg0}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=bank_outp0}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {segment k switches 3.1f x 1.08^k, so that each band is about 1.07 times slower than the one before at every corner; the first segments are the smallest, because band 0 has the least gain and so the narrowest tap span at ss; switch fins 1.2 a femtofarad, rounded up: at 0.77 a 3-fin switch left its capacitor partly out and the steps uneven} -20 245 0 0 0.2 0.2 {}
C {capa.sym} 260 200 0 0 {name=Cseg_outp0 value="\{3.1f*cscale\}" m=1}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=bank_outp0}
C {lab_pin.sym} 260 230 0 0 {name=l38 lab=vss}
C {capa.sym} 520 200 0 0 {name=Cwire_outp0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 170 0 0 {name=l39 lab=bank_outp0}
C {lab_pin.sym} 520 230 0 0 {name=l40 lab=vss}
C {nfet_lvt.sym} 780 200 0 0 {name=Nseg_outp1 l=20n nfin=5}
C {lab_pin.sym} 800 170 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 760 200 0 0 {name=l42 lab=seg1}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=bank_outp1}
C {lab_pin.sym} 800 200 0 1 {name=l44 lab=vss}
C {capa.sym} 1040 200 0 0 {name=Cseg_outp1 value="\{3.35f*cscale\}" m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l45 lab=bank_outp1}
C {lab_pin.sym} 1040 230 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 200 0 0 {name=Cwire_outp1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l47 lab=bank_outp1}
C {lab_pin.sym} 1300 230 0 0 {name=l48 lab=vss}
C {nfet_lvt.sym} 1560 200 0 0 {name=Nseg_outp2 l=20n nfin=5}
C {lab_pin.sym} 1580 170 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 1540 200 0 0 {name=l50 lab=seg2}
C {lab_pin.sym} 1580 230 0 1 {name=l51 lab=bank_outp2}
C {lab_pin.sym} 1580 200 0 1 {name=l52 lab=vss}
C {capa.sym} 1820 200 0 0 {name=Cseg_outp2 value="\{3.62f*cscale\}" m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=bank_outp2}
C {lab_pin.sym} 1820 230 0 0 {name=l54 lab=vss}
C {capa.sym} 2080 200 0 0 {name=Cwire_outp2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 170 0 0 {name=l55 lab=bank_outp2}
C {lab_pin.sym} 2080 230 0 0 {name=l56 lab=vss}
C {nfet_lvt.sym} 2340 200 0 0 {name=Nseg_outp3 l=20n nfin=5}
C {lab_pin.sym} 2360 170 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 2320 200 0 0 {name=l58 lab=seg3}
C {lab_pin.sym} 2360 230 0 1 {name=l59 lab=bank_outp3}
C {lab_pin.sym} 2360 200 0 1 {name=l60 lab=vss}
C {capa.sym} 2600 200 0 0 {name=Cseg_outp3 value="\{3.91f*cscale\}" m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l61 lab=bank_outp3}
C {lab_pin.sym} 2600 230 0 0 {name=l62 lab=vss}
C {capa.sym} 2860 200 0 0 {name=Cwire_outp3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 170 0 0 {name=l63 lab=bank_outp3}
C {lab_pin.sym} 2860 230 0 0 {name=l64 lab=vss}
C {nfet_lvt.sym} 3120 200 0 0 {name=Nseg_outp4 l=20n nfin=6}
C {lab_pin.sym} 3140 170 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 3100 200 0 0 {name=l66 lab=seg4}
C {lab_pin.sym} 3140 230 0 1 {name=l67 lab=bank_outp4}
C {lab_pin.sym} 3140 200 0 1 {name=l68 lab=vss}
C {capa.sym} 3380 200 0 0 {name=Cseg_outp4 value="\{4.22f*cscale\}" m=1}
C {lab_pin.sym} 3380 170 0 0 {name=l69 lab=bank_outp4}
C {lab_pin.sym} 3380 230 0 0 {name=l70 lab=vss}
C {capa.sym} 3640 200 0 0 {name=Cwire_outp4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 170 0 0 {name=l71 lab=bank_outp4}
C {lab_pin.sym} 3640 230 0 0 {name=l72 lab=vss}
C {nfet_lvt.sym} 0 400 0 0 {name=Nseg_outp5 l=20n nfin=6}
C {lab_pin.sym} 20 370 0 1 {name=l73 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=seg5}
C {lab_pin.sym} 20 430 0 1 {name=l75 lab=bank_outp5}
C {lab_pin.sym} 20 400 0 1 {name=l76 lab=vss}
C {capa.sym} 260 400 0 0 {name=Cseg_outp5 value="\{4.55f*cscale\}" m=1}
C {lab_pin.sym} 260 370 0 0 {name=l77 lab=bank_outp5}
C {lab_pin.sym} 260 430 0 0 {name=l78 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cwire_outp5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 370 0 0 {name=l79 lab=bank_outp5}
C {lab_pin.sym} 520 430 0 0 {name=l80 lab=vss}
C {nfet_lvt.sym} 780 400 0 0 {name=Nseg_outp6 l=20n nfin=6}
C {lab_pin.sym} 800 370 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 760 400 0 0 {name=l82 lab=seg6}
C {lab_pin.sym} 800 430 0 1 {name=l83 lab=bank_outp6}
C {lab_pin.sym} 800 400 0 1 {name=l84 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cseg_outp6 value="\{4.92f*cscale\}" m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l85 lab=bank_outp6}
C {lab_pin.sym} 1040 430 0 0 {name=l86 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cwire_outp6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l87 lab=bank_outp6}
C {lab_pin.sym} 1300 430 0 0 {name=l88 lab=vss}
C {nfet_lvt.sym} 1560 400 0 0 {name=Nseg_outp7 l=20n nfin=7}
C {lab_pin.sym} 1580 370 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=seg7}
C {lab_pin.sym} 1580 430 0 1 {name=l91 lab=bank_outp7}
C {lab_pin.sym} 1580 400 0 1 {name=l92 lab=vss}
C {capa.sym} 1820 400 0 0 {name=Cseg_outp7 value="\{5.31f*cscale\}" m=1}
C {lab_pin.sym} 1820 370 0 0 {name=l93 lab=bank_outp7}
C {lab_pin.sym} 1820 430 0 0 {name=l94 lab=vss}
C {capa.sym} 2080 400 0 0 {name=Cwire_outp7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 370 0 0 {name=l95 lab=bank_outp7}
C {lab_pin.sym} 2080 430 0 0 {name=l96 lab=vss}
C {nfet_lvt.sym} 2340 400 0 0 {name=Nseg_outp8 l=20n nfin=7}
C {lab_pin.sym} 2360 370 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 2320 400 0 0 {name=l98 lab=seg8}
C {lab_pin.sym} 2360 430 0 1 {name=l99 lab=bank_outp8}
C {lab_pin.sym} 2360 400 0 1 {name=l100 lab=vss}
C {capa.sym} 2600 400 0 0 {name=Cseg_outp8 value="\{5.74f*cscale\}" m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l101 lab=bank_outp8}
C {lab_pin.sym} 2600 430 0 0 {name=l102 lab=vss}
C {capa.sym} 2860 400 0 0 {name=Cwire_outp8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 370 0 0 {name=l103 lab=bank_outp8}
C {lab_pin.sym} 2860 430 0 0 {name=l104 lab=vss}
C {nfet_lvt.sym} 3120 400 0 0 {name=Nseg_outp9 l=20n nfin=8}
C {lab_pin.sym} 3140 370 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 3100 400 0 0 {name=l106 lab=seg9}
C {lab_pin.sym} 3140 430 0 1 {name=l107 lab=bank_outp9}
C {lab_pin.sym} 3140 400 0 1 {name=l108 lab=vss}
C {capa.sym} 3380 400 0 0 {name=Cseg_outp9 value="\{6.2f*cscale\}" m=1}
C {lab_pin.sym} 3380 370 0 0 {name=l109 lab=bank_outp9}
C {lab_pin.sym} 3380 430 0 0 {name=l110 lab=vss}
C {capa.sym} 3640 400 0 0 {name=Cwire_outp9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 370 0 0 {name=l111 lab=bank_outp9}
C {lab_pin.sym} 3640 430 0 0 {name=l112 lab=vss}
C {nfet_lvt.sym} 0 600 0 0 {name=Nseg_outp10 l=20n nfin=9}
C {lab_pin.sym} 20 570 0 1 {name=l113 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l114 lab=seg10}
C {lab_pin.sym} 20 630 0 1 {name=l115 lab=bank_outp10}
C {lab_pin.sym} 20 600 0 1 {name=l116 lab=vss}
C {capa.sym} 260 600 0 0 {name=Cseg_outp10 value="\{6.69f*cscale\}" m=1}
C {lab_pin.sym} 260 570 0 0 {name=l117 lab=bank_outp10}
C {lab_pin.sym} 260 630 0 0 {name=l118 lab=vss}
C {capa.sym} 520 600 0 0 {name=Cwire_outp10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l119 lab=bank_outp10}
C {lab_pin.sym} 520 630 0 0 {name=l120 lab=vss}
C {nfet_lvt.sym} 780 600 0 0 {name=Nseg_outp11 l=20n nfin=9}
C {lab_pin.sym} 800 570 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 760 600 0 0 {name=l122 lab=seg11}
C {lab_pin.sym} 800 630 0 1 {name=l123 lab=bank_outp11}
C {lab_pin.sym} 800 600 0 1 {name=l124 lab=vss}
C {capa.sym} 1040 600 0 0 {name=Cseg_outp11 value="\{7.23f*cscale\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l125 lab=bank_outp11}
C {lab_pin.sym} 1040 630 0 0 {name=l126 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cwire_outp11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l127 lab=bank_outp11}
C {lab_pin.sym} 1300 630 0 0 {name=l128 lab=vss}
C {nfet_lvt.sym} 1560 600 0 0 {name=Nseg_outp12 l=20n nfin=10}
C {lab_pin.sym} 1580 570 0 1 {name=l129 lab=outp}
C {lab_pin.sym} 1540 600 0 0 {name=l130 lab=seg12}
C {lab_pin.sym} 1580 630 0 1 {name=l131 lab=bank_outp12}
C {lab_pin.sym} 1580 600 0 1 {name=l132 lab=vss}
C {capa.sym} 1820 600 0 0 {name=Cseg_outp12 value="\{7.81f*cscale\}" m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l133 lab=bank_outp12}
C {lab_pin.sym} 1820 630 0 0 {name=l134 lab=vss}
C {capa.sym} 2080 600 0 0 {name=Cwire_outp12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 570 0 0 {name=l135 lab=bank_outp12}
C {lab_pin.sym} 2080 630 0 0 {name=l136 lab=vss}
C {nfet_lvt.sym} 2340 600 0 0 {name=Nseg_outp13 l=20n nfin=11}
C {lab_pin.sym} 2360 570 0 1 {name=l137 lab=outp}
C {lab_pin.sym} 2320 600 0 0 {name=l138 lab=seg13}
C {lab_pin.sym} 2360 630 0 1 {name=l139 lab=bank_outp13}
C {lab_pin.sym} 2360 600 0 1 {name=l140 lab=vss}
C {capa.sym} 2600 600 0 0 {name=Cseg_outp13 value="\{8.43f*cscale\}" m=1}
C {lab_pin.sym} 2600 570 0 0 {name=l141 lab=bank_outp13}
C {lab_pin.sym} 2600 630 0 0 {name=l142 lab=vss}
C {capa.sym} 2860 600 0 0 {name=Cwire_outp13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 570 0 0 {name=l143 lab=bank_outp13}
C {lab_pin.sym} 2860 630 0 0 {name=l144 lab=vss}
C {nfet_lvt.sym} 3120 600 0 0 {name=Nseg_outp14 l=20n nfin=11}
C {lab_pin.sym} 3140 570 0 1 {name=l145 lab=outp}
C {lab_pin.sym} 3100 600 0 0 {name=l146 lab=seg14}
C {lab_pin.sym} 3140 630 0 1 {name=l147 lab=bank_outp14}
C {lab_pin.sym} 3140 600 0 1 {name=l148 lab=vss}
C {capa.sym} 3380 600 0 0 {name=Cseg_outp14 value="\{9.11f*cscale\}" m=1}
C {lab_pin.sym} 3380 570 0 0 {name=l149 lab=bank_outp14}
C {lab_pin.sym} 3380 630 0 0 {name=l150 lab=vss}
C {capa.sym} 3640 600 0 0 {name=Cwire_outp14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 570 0 0 {name=l151 lab=bank_outp14}
C {lab_pin.sym} 3640 630 0 0 {name=l152 lab=vss}
C {nfet_lvt.sym} 0 800 0 0 {name=Nseg_outn0 l=20n nfin=4}
C {lab_pin.sym} 20 770 0 1 {name=l153 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l154 lab=seg0}
C {lab_pin.sym} 20 830 0 1 {name=l155 lab=bank_outn0}
C {lab_pin.sym} 20 800 0 1 {name=l156 lab=vss}
C {capa.sym} 260 800 0 0 {name=Cseg_outn0 value="\{3.1f*cscale\}" m=1}
C {lab_pin.sym} 260 770 0 0 {name=l157 lab=bank_outn0}
C {lab_pin.sym} 260 830 0 0 {name=l158 lab=vss}
C {capa.sym} 520 800 0 0 {name=Cwire_outn0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l159 lab=bank_outn0}
C {lab_pin.sym} 520 830 0 0 {name=l160 lab=vss}
C {nfet_lvt.sym} 780 800 0 0 {name=Nseg_outn1 l=20n nfin=5}
C {lab_pin.sym} 800 770 0 1 {name=l161 lab=outn}
C {lab_pin.sym} 760 800 0 0 {name=l162 lab=seg1}
C {lab_pin.sym} 800 830 0 1 {name=l163 lab=bank_outn1}
C {lab_pin.sym} 800 800 0 1 {name=l164 lab=vss}
C {capa.sym} 1040 800 0 0 {name=Cseg_outn1 value="\{3.35f*cscale\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l165 lab=bank_outn1}
C {lab_pin.sym} 1040 830 0 0 {name=l166 lab=vss}
C {capa.sym} 1300 800 0 0 {name=Cwire_outn1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l167 lab=bank_outn1}
C {lab_pin.sym} 1300 830 0 0 {name=l168 lab=vss}
C {nfet_lvt.sym} 1560 800 0 0 {name=Nseg_outn2 l=20n nfin=5}
C {lab_pin.sym} 1580 770 0 1 {name=l169 lab=outn}
C {lab_pin.sym} 1540 800 0 0 {name=l170 lab=seg2}
C {lab_pin.sym} 1580 830 0 1 {name=l171 lab=bank_outn2}
C {lab_pin.sym} 1580 800 0 1 {name=l172 lab=vss}
C {capa.sym} 1820 800 0 0 {name=Cseg_outn2 value="\{3.62f*cscale\}" m=1}
C {lab_pin.sym} 1820 770 0 0 {name=l173 lab=bank_outn2}
C {lab_pin.sym} 1820 830 0 0 {name=l174 lab=vss}
C {capa.sym} 2080 800 0 0 {name=Cwire_outn2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 770 0 0 {name=l175 lab=bank_outn2}
C {lab_pin.sym} 2080 830 0 0 {name=l176 lab=vss}
C {nfet_lvt.sym} 2340 800 0 0 {name=Nseg_outn3 l=20n nfin=5}
C {lab_pin.sym} 2360 770 0 1 {name=l177 lab=outn}
C {lab_pin.sym} 2320 800 0 0 {name=l178 lab=seg3}
C {lab_pin.sym} 2360 830 0 1 {name=l179 lab=bank_outn3}
C {lab_pin.sym} 2360 800 0 1 {name=l180 lab=vss}
C {capa.sym} 2600 800 0 0 {name=Cseg_outn3 value="\{3.91f*cscale\}" m=1}
C {lab_pin.sym} 2600 770 0 0 {name=l181 lab=bank_outn3}
C {lab_pin.sym} 2600 830 0 0 {name=l182 lab=vss}
C {capa.sym} 2860 800 0 0 {name=Cwire_outn3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 770 0 0 {name=l183 lab=bank_outn3}
C {lab_pin.sym} 2860 830 0 0 {name=l184 lab=vss}
C {nfet_lvt.sym} 3120 800 0 0 {name=Nseg_outn4 l=20n nfin=6}
C {lab_pin.sym} 3140 770 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 3100 800 0 0 {name=l186 lab=seg4}
C {lab_pin.sym} 3140 830 0 1 {name=l187 lab=bank_outn4}
C {lab_pin.sym} 3140 800 0 1 {name=l188 lab=vss}
C {capa.sym} 3380 800 0 0 {name=Cseg_outn4 value="\{4.22f*cscale\}" m=1}
C {lab_pin.sym} 3380 770 0 0 {name=l189 lab=bank_outn4}
C {lab_pin.sym} 3380 830 0 0 {name=l190 lab=vss}
C {capa.sym} 3640 800 0 0 {name=Cwire_outn4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 770 0 0 {name=l191 lab=bank_outn4}
C {lab_pin.sym} 3640 830 0 0 {name=l192 lab=vss}
C {nfet_lvt.sym} 0 1000 0 0 {name=Nseg_outn5 l=20n nfin=6}
C {lab_pin.sym} 20 970 0 1 {name=l193 lab=outn}
C {lab_pin.sym} -20 1000 0 0 {name=l194 lab=seg5}
C {lab_pin.sym} 20 1030 0 1 {name=l195 lab=bank_outn5}
C {lab_pin.sym} 20 1000 0 1 {name=l196 lab=vss}
C {capa.sym} 260 1000 0 0 {name=Cseg_outn5 value="\{4.55f*cscale\}" m=1}
C {lab_pin.sym} 260 970 0 0 {name=l197 lab=bank_outn5}
C {lab_pin.sym} 260 1030 0 0 {name=l198 lab=vss}
C {capa.sym} 520 1000 0 0 {name=Cwire_outn5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l199 lab=bank_outn5}
C {lab_pin.sym} 520 1030 0 0 {name=l200 lab=vss}
C {nfet_lvt.sym} 780 1000 0 0 {name=Nseg_outn6 l=20n nfin=6}
C {lab_pin.sym} 800 970 0 1 {name=l201 lab=outn}
C {lab_pin.sym} 760 1000 0 0 {name=l202 lab=seg6}
C {lab_pin.sym} 800 1030 0 1 {name=l203 lab=bank_outn6}
C {lab_pin.sym} 800 1000 0 1 {name=l204 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cseg_outn6 value="\{4.92f*cscale\}" m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l205 lab=bank_outn6}
C {lab_pin.sym} 1040 1030 0 0 {name=l206 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=Cwire_outn6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l207 lab=bank_outn6}
C {lab_pin.sym} 1300 1030 0 0 {name=l208 lab=vss}
C {nfet_lvt.sym} 1560 1000 0 0 {name=Nseg_outn7 l=20n nfin=7}
C {lab_pin.sym} 1580 970 0 1 {name=l209 lab=outn}
C {lab_pin.sym} 1540 1000 0 0 {name=l210 lab=seg7}
C {lab_pin.sym} 1580 1030 0 1 {name=l211 lab=bank_outn7}
C {lab_pin.sym} 1580 1000 0 1 {name=l212 lab=vss}
C {capa.sym} 1820 1000 0 0 {name=Cseg_outn7 value="\{5.31f*cscale\}" m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l213 lab=bank_outn7}
C {lab_pin.sym} 1820 1030 0 0 {name=l214 lab=vss}
C {capa.sym} 2080 1000 0 0 {name=Cwire_outn7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 970 0 0 {name=l215 lab=bank_outn7}
C {lab_pin.sym} 2080 1030 0 0 {name=l216 lab=vss}
C {nfet_lvt.sym} 2340 1000 0 0 {name=Nseg_outn8 l=20n nfin=7}
C {lab_pin.sym} 2360 970 0 1 {name=l217 lab=outn}
C {lab_pin.sym} 2320 1000 0 0 {name=l218 lab=seg8}
C {lab_pin.sym} 2360 1030 0 1 {name=l219 lab=bank_outn8}
C {lab_pin.sym} 2360 1000 0 1 {name=l220 lab=vss}
C {capa.sym} 2600 1000 0 0 {name=Cseg_outn8 value="\{5.74f*cscale\}" m=1}
C {lab_pin.sym} 2600 970 0 0 {name=l221 lab=bank_outn8}
C {lab_pin.sym} 2600 1030 0 0 {name=l222 lab=vss}
C {capa.sym} 2860 1000 0 0 {name=Cwire_outn8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 970 0 0 {name=l223 lab=bank_outn8}
C {lab_pin.sym} 2860 1030 0 0 {name=l224 lab=vss}
C {nfet_lvt.sym} 3120 1000 0 0 {name=Nseg_outn9 l=20n nfin=8}
C {lab_pin.sym} 3140 970 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 3100 1000 0 0 {name=l226 lab=seg9}
C {lab_pin.sym} 3140 1030 0 1 {name=l227 lab=bank_outn9}
C {lab_pin.sym} 3140 1000 0 1 {name=l228 lab=vss}
C {capa.sym} 3380 1000 0 0 {name=Cseg_outn9 value="\{6.2f*cscale\}" m=1}
C {lab_pin.sym} 3380 970 0 0 {name=l229 lab=bank_outn9}
C {lab_pin.sym} 3380 1030 0 0 {name=l230 lab=vss}
C {capa.sym} 3640 1000 0 0 {name=Cwire_outn9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 970 0 0 {name=l231 lab=bank_outn9}
C {lab_pin.sym} 3640 1030 0 0 {name=l232 lab=vss}
C {nfet_lvt.sym} 0 1200 0 0 {name=Nseg_outn10 l=20n nfin=9}
C {lab_pin.sym} 20 1170 0 1 {name=l233 lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l234 lab=seg10}
C {lab_pin.sym} 20 1230 0 1 {name=l235 lab=bank_outn10}
C {lab_pin.sym} 20 1200 0 1 {name=l236 lab=vss}
C {capa.sym} 260 1200 0 0 {name=Cseg_outn10 value="\{6.69f*cscale\}" m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l237 lab=bank_outn10}
C {lab_pin.sym} 260 1230 0 0 {name=l238 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cwire_outn10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l239 lab=bank_outn10}
C {lab_pin.sym} 520 1230 0 0 {name=l240 lab=vss}
C {nfet_lvt.sym} 780 1200 0 0 {name=Nseg_outn11 l=20n nfin=9}
C {lab_pin.sym} 800 1170 0 1 {name=l241 lab=outn}
C {lab_pin.sym} 760 1200 0 0 {name=l242 lab=seg11}
C {lab_pin.sym} 800 1230 0 1 {name=l243 lab=bank_outn11}
C {lab_pin.sym} 800 1200 0 1 {name=l244 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cseg_outn11 value="\{7.23f*cscale\}" m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l245 lab=bank_outn11}
C {lab_pin.sym} 1040 1230 0 0 {name=l246 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cwire_outn11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l247 lab=bank_outn11}
C {lab_pin.sym} 1300 1230 0 0 {name=l248 lab=vss}
C {nfet_lvt.sym} 1560 1200 0 0 {name=Nseg_outn12 l=20n nfin=10}
C {lab_pin.sym} 1580 1170 0 1 {name=l249 lab=outn}
C {lab_pin.sym} 1540 1200 0 0 {name=l250 lab=seg12}
C {lab_pin.sym} 1580 1230 0 1 {name=l251 lab=bank_outn12}
C {lab_pin.sym} 1580 1200 0 1 {name=l252 lab=vss}
C {capa.sym} 1820 1200 0 0 {name=Cseg_outn12 value="\{7.81f*cscale\}" m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l253 lab=bank_outn12}
C {lab_pin.sym} 1820 1230 0 0 {name=l254 lab=vss}
C {capa.sym} 2080 1200 0 0 {name=Cwire_outn12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2080 1170 0 0 {name=l255 lab=bank_outn12}
C {lab_pin.sym} 2080 1230 0 0 {name=l256 lab=vss}
C {nfet_lvt.sym} 2340 1200 0 0 {name=Nseg_outn13 l=20n nfin=11}
C {lab_pin.sym} 2360 1170 0 1 {name=l257 lab=outn}
C {lab_pin.sym} 2320 1200 0 0 {name=l258 lab=seg13}
C {lab_pin.sym} 2360 1230 0 1 {name=l259 lab=bank_outn13}
C {lab_pin.sym} 2360 1200 0 1 {name=l260 lab=vss}
C {capa.sym} 2600 1200 0 0 {name=Cseg_outn13 value="\{8.43f*cscale\}" m=1}
C {lab_pin.sym} 2600 1170 0 0 {name=l261 lab=bank_outn13}
C {lab_pin.sym} 2600 1230 0 0 {name=l262 lab=vss}
C {capa.sym} 2860 1200 0 0 {name=Cwire_outn13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2860 1170 0 0 {name=l263 lab=bank_outn13}
C {lab_pin.sym} 2860 1230 0 0 {name=l264 lab=vss}
C {nfet_lvt.sym} 3120 1200 0 0 {name=Nseg_outn14 l=20n nfin=11}
C {lab_pin.sym} 3140 1170 0 1 {name=l265 lab=outn}
C {lab_pin.sym} 3100 1200 0 0 {name=l266 lab=seg14}
C {lab_pin.sym} 3140 1230 0 1 {name=l267 lab=bank_outn14}
C {lab_pin.sym} 3140 1200 0 1 {name=l268 lab=vss}
C {capa.sym} 3380 1200 0 0 {name=Cseg_outn14 value="\{9.11f*cscale\}" m=1}
C {lab_pin.sym} 3380 1170 0 0 {name=l269 lab=bank_outn14}
C {lab_pin.sym} 3380 1230 0 0 {name=l270 lab=vss}
C {capa.sym} 3640 1200 0 0 {name=Cwire_outn14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3640 1170 0 0 {name=l271 lab=bank_outn14}
C {lab_pin.sym} 3640 1230 0 0 {name=l272 lab=vss}
C {ipin.sym} 0 1600 0 0 {name=p1 lab=inp}
C {ipin.sym} 80 1600 0 0 {name=p2 lab=inn}
C {opin.sym} 160 1600 0 0 {name=p3 lab=outp}
C {opin.sym} 240 1600 0 0 {name=p4 lab=outn}
C {ipin.sym} 320 1600 0 0 {name=p5 lab=seg14}
C {ipin.sym} 400 1600 0 0 {name=p6 lab=seg13}
C {ipin.sym} 480 1600 0 0 {name=p7 lab=seg12}
C {ipin.sym} 560 1600 0 0 {name=p8 lab=seg11}
C {ipin.sym} 640 1600 0 0 {name=p9 lab=seg10}
C {ipin.sym} 720 1600 0 0 {name=p10 lab=seg9}
C {ipin.sym} 0 1640 0 0 {name=p11 lab=seg8}
C {ipin.sym} 80 1640 0 0 {name=p12 lab=seg7}
C {ipin.sym} 160 1640 0 0 {name=p13 lab=seg6}
C {ipin.sym} 240 1640 0 0 {name=p14 lab=seg5}
C {ipin.sym} 320 1640 0 0 {name=p15 lab=seg4}
C {ipin.sym} 400 1640 0 0 {name=p16 lab=seg3}
C {ipin.sym} 480 1640 0 0 {name=p17 lab=seg2}
C {ipin.sym} 560 1640 0 0 {name=p18 lab=seg1}
C {ipin.sym} 640 1640 0 0 {name=p19 lab=seg0}
C {iopin.sym} 720 1640 0 0 {name=p20 lab=vps}
C {iopin.sym} 0 1680 0 0 {name=p21 lab=vns}
C {iopin.sym} 80 1680 0 0 {name=p22 lab=vdd}
C {iopin.sym} 160 1680 0 0 {name=p23 lab=vss}
