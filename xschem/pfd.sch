v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 0 0 0 0 {name=xupflop}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=reset_n}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -60 120 0 0 {name=l7 lab=up_q}
C {nfet_lvt.sym} 400 0 0 0 {name=Nup1 l=20n nfin=3}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=up_inv}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=up_q}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vss}
T {nfin=3: sets the complement path equal to the pass gate path} 440 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 0 0 0 {name=NPup1 l=20n nfin=3}
C {lab_pin.sym} 820 -30 0 1 {name=l12 lab=up_inv}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=up_q}
C {lab_pin.sym} 820 30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l15 lab=vdd}
C {nfet_lvt.sym} 1200 0 0 0 {name=Nup2 l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=upb}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=up_inv}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
T {nfin=8: drives 126 switch fins of the pump} 1240 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1600 0 0 0 {name=NPup2 l=20n nfin=8}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 lab=upb}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=up_inv}
C {lab_pin.sym} 1620 30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l23 lab=vdd}
C {nfet_lvt.sym} 2000 0 0 0 {name=Nup3 l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l24 lab=up_pass}
C {lab_pin.sym} 1980 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l26 lab=up_q}
C {lab_pin.sym} 2020 0 0 1 {name=l27 lab=vss}
T {nfin=2: pass gate delays the true output by one inverter} 2040 40 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 300 0 0 {name=NPup3 l=20n nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l28 lab=up_pass}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l30 lab=up_q}
C {lab_pin.sym} 20 300 0 1 {name=l31 lab=vdd}
C {nfet_lvt.sym} 400 300 0 0 {name=Nup4 l=20n nfin=8}
C {lab_pin.sym} 420 270 0 1 {name=l32 lab=up}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=up_pass}
C {lab_pin.sym} 420 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l35 lab=vss}
T {nfin=8: drives 126 switch fins of the pump} 440 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 800 300 0 0 {name=NPup4 l=20n nfin=10}
C {lab_pin.sym} 820 270 0 1 {name=l36 lab=up}
C {lab_pin.sym} 780 300 0 0 {name=l37 lab=up_pass}
C {lab_pin.sym} 820 330 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l39 lab=vdd}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 1200 300 0 0 {name=xdnflop}
C {lab_pin.sym} 1140 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1140 320 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1140 340 0 0 {name=l42 lab=fb}
C {lab_pin.sym} 1140 360 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1140 380 0 0 {name=l44 lab=reset_n}
C {lab_pin.sym} 1140 400 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1140 420 0 0 {name=l46 lab=dn_q}
C {nfet_lvt.sym} 1600 300 0 0 {name=Ndn1 l=20n nfin=4}
C {lab_pin.sym} 1620 270 0 1 {name=l47 lab=dn_inv}
C {lab_pin.sym} 1580 300 0 0 {name=l48 lab=dn_q}
C {lab_pin.sym} 1620 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l50 lab=vss}
T {nfin=4: sets the complement path equal to the pass gate path} 1640 340 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2000 300 0 0 {name=NPdn1 l=20n nfin=4}
C {lab_pin.sym} 2020 270 0 1 {name=l51 lab=dn_inv}
C {lab_pin.sym} 1980 300 0 0 {name=l52 lab=dn_q}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l54 lab=vdd}
C {nfet_lvt.sym} 0 600 0 0 {name=Ndn2 l=20n nfin=10}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=dnb}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=dn_inv}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=vss}
T {nfin=10: drives 126 switch fins of the pump} 40 640 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 400 600 0 0 {name=NPdn2 l=20n nfin=8}
C {lab_pin.sym} 420 570 0 1 {name=l59 lab=dnb}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=dn_inv}
C {lab_pin.sym} 420 630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l62 lab=vdd}
C {nfet_lvt.sym} 800 600 0 0 {name=Ndn3 l=20n nfin=2}
C {lab_pin.sym} 820 570 0 1 {name=l63 lab=dn_pass}
C {lab_pin.sym} 780 600 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l65 lab=dn_q}
C {lab_pin.sym} 820 600 0 1 {name=l66 lab=vss}
T {nfin=2: pass gate delays the true output by one inverter} 840 640 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1200 600 0 0 {name=NPdn3 l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l67 lab=dn_pass}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1220 630 0 1 {name=l69 lab=dn_q}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=vdd}
C {nfet_lvt.sym} 1600 600 0 0 {name=Ndn4 l=20n nfin=10}
C {lab_pin.sym} 1620 570 0 1 {name=l71 lab=dn}
C {lab_pin.sym} 1580 600 0 0 {name=l72 lab=dn_pass}
C {lab_pin.sym} 1620 630 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l74 lab=vss}
T {nfin=10: drives 126 switch fins of the pump} 1640 640 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 2000 600 0 0 {name=NPdn4 l=20n nfin=10}
C {lab_pin.sym} 2020 570 0 1 {name=l75 lab=dn}
C {lab_pin.sym} 1980 600 0 0 {name=l76 lab=dn_pass}
C {lab_pin.sym} 2020 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l78 lab=vdd}
C {NOR2x1_ASAP7_75t_L.sym} 0 900 0 0 {name=xboth}
C {lab_pin.sym} -60 900 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -60 920 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} -60 940 0 0 {name=l81 lab=up_q}
C {lab_pin.sym} -60 960 0 0 {name=l82 lab=dn_q}
C {lab_pin.sym} -60 980 0 0 {name=l83 lab=both}
T {3 inverters after the nor set the reset pulse to about 80 ps at tt} 40 940 0 0 0.2 0.2 {}
C {INVx1_ASAP7_75t_L.sym} 400 900 0 0 {name=xdelay1}
C {lab_pin.sym} 340 900 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 340 920 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 340 940 0 0 {name=l86 lab=both}
C {lab_pin.sym} 340 960 0 0 {name=l87 lab=delay1}
C {INVx1_ASAP7_75t_L.sym} 800 900 0 0 {name=xdelay2}
C {lab_pin.sym} 740 900 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 740 940 0 0 {name=l90 lab=delay1}
C {lab_pin.sym} 740 960 0 0 {name=l91 lab=delay2}
C {INVx1_ASAP7_75t_L.sym} 1200 900 0 0 {name=xdelay3}
C {lab_pin.sym} 1140 900 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1140 920 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1140 940 0 0 {name=l94 lab=delay2}
C {lab_pin.sym} 1140 960 0 0 {name=l95 lab=reset_n}
C {capa.sym} 0 1200 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l96 lab=reset_n}
C {lab_pin.sym} 0 1230 0 0 {name=l97 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l98 lab=up_q}
C {lab_pin.sym} 200 1230 0 0 {name=l99 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l100 lab=up_inv}
C {lab_pin.sym} 400 1230 0 0 {name=l101 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l102 lab=up_pass}
C {lab_pin.sym} 600 1230 0 0 {name=l103 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l104 lab=dn_q}
C {lab_pin.sym} 800 1230 0 0 {name=l105 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l106 lab=dn_inv}
C {lab_pin.sym} 1000 1230 0 0 {name=l107 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l108 lab=dn_pass}
C {lab_pin.sym} 1200 1230 0 0 {name=l109 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l110 lab=both}
C {lab_pin.sym} 1400 1230 0 0 {name=l111 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l112 lab=delay1}
C {lab_pin.sym} 1600 1230 0 0 {name=l113 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l114 lab=delay2}
C {lab_pin.sym} 1800 1230 0 0 {name=l115 lab=vss}
C {ipin.sym} -300 1500 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 1530 0 0 {name=p2 lab=fb}
C {opin.sym} -300 1560 0 0 {name=p3 lab=up}
C {opin.sym} -300 1590 0 0 {name=p4 lab=upb}
C {opin.sym} -300 1620 0 0 {name=p5 lab=dn}
C {opin.sym} -300 1650 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 1680 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 1710 0 0 {name=p8 lab=vss}
