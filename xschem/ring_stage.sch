v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet_lvt.sym} 0 0 0 0 {name=Nstarve_p l=40n nfin=120}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vps}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=120 l=40n: five times the first cut with the whole stage, so the ring's starve current is about 1 mA, 0.7 mW (tt, vctrl 0.35 V), for its phase noise; the bias diodes are two stages' size} -20 45 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 260 0 0 0 {name=Nstarve_n l=40n nfin=120}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vns}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {capa.sym} 520 0 0 0 {name=Cdecouple value="\{300f*cscale\}" m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vps}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vns}
T {local supply held over a cycle, so the starve current sets the swing and every band tunes alike} 500 45 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 780 0 0 0 {name=Ninp_p l=20n nfin=120}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=vps}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=vdd}
T {nfin=120 at l=20n: each output drives four interpolator inputs and a clock buffer; the inverter stays at the minimum length for speed} 760 45 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 0 0 0 {name=Ninp_n l=20n nfin=120}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=vns}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=vss}
C {pfet_lvt.sym} 1300 0 0 0 {name=Ninn_p l=20n nfin=120}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=vps}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
C {nfet_lvt.sym} 1560 0 0 0 {name=Ninn_n l=20n nfin=120}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=vns}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vss}
C {pfet_lvt.sym} 1820 0 0 0 {name=Nkeepn_p l=40n nfin=30}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1800 0 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=vps}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
T {nfin=30 l=40n: a quarter of the inverter's fins holds the differential mode; twice the minimum length for flicker, since band 0 has speed to spare} 1800 45 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 0 200 0 0 {name=Nkeepn_n l=40n nfin=30}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vns}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
C {pfet_lvt.sym} 260 200 0 0 {name=Nkeepp_p l=40n nfin=30}
C {lab_pin.sym} 280 170 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 240 200 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 280 230 0 1 {name=l37 lab=vps}
C {lab_pin.sym} 280 200 0 1 {name=l38 lab=vdd}
C {nfet_lvt.sym} 520 200 0 0 {name=Nkeepp_n l=40n nfin=30}
C {lab_pin.sym} 540 170 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 540 230 0 1 {name=l41 lab=vns}
C {lab_pin.sym} 540 200 0 1 {name=l42 lab=vss}
C {nfet_lvt.sym} 780 200 0 0 {name=Nswitch_outp0 l=20n nfin=6}
C {lab_pin.sym} 800 170 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 760 200 0 0 {name=l44 lab=band0}
C {lab_pin.sym} 800 230 0 1 {name=l45 lab=bank_outp0}
C {lab_pin.sym} 800 200 0 1 {name=l46 lab=vss}
T {unit 7.8f: band 15 at vref_lo stays below 2.475 GHz in ff; switch fins follow the bit weight} 760 245 0 0 0.2 0.2 {}
C {capa.sym} 1040 200 0 0 {name=Cbank_outp0 value="\{7.8f*cscale\}" m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l47 lab=bank_outp0}
C {lab_pin.sym} 1040 230 0 0 {name=l48 lab=vss}
C {capa.sym} 1300 200 0 0 {name=Cwire_outp0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l49 lab=bank_outp0}
C {lab_pin.sym} 1300 230 0 0 {name=l50 lab=vss}
C {nfet_lvt.sym} 1560 200 0 0 {name=Nswitch_outp1 l=20n nfin=12}
C {lab_pin.sym} 1580 170 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 1540 200 0 0 {name=l52 lab=band1}
C {lab_pin.sym} 1580 230 0 1 {name=l53 lab=bank_outp1}
C {lab_pin.sym} 1580 200 0 1 {name=l54 lab=vss}
C {capa.sym} 1820 200 0 0 {name=Cbank_outp1 value="\{15.6f*cscale\}" m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l55 lab=bank_outp1}
C {lab_pin.sym} 1820 230 0 0 {name=l56 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cwire_outp1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=bank_outp1}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
C {nfet_lvt.sym} 260 400 0 0 {name=Nswitch_outp2 l=20n nfin=24}
C {lab_pin.sym} 280 370 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=band2}
C {lab_pin.sym} 280 430 0 1 {name=l61 lab=bank_outp2}
C {lab_pin.sym} 280 400 0 1 {name=l62 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cbank_outp2 value="\{31.2f*cscale\}" m=1}
C {lab_pin.sym} 520 370 0 0 {name=l63 lab=bank_outp2}
C {lab_pin.sym} 520 430 0 0 {name=l64 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cwire_outp2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 780 370 0 0 {name=l65 lab=bank_outp2}
C {lab_pin.sym} 780 430 0 0 {name=l66 lab=vss}
C {nfet_lvt.sym} 1040 400 0 0 {name=Nswitch_outp3 l=20n nfin=48}
C {lab_pin.sym} 1060 370 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1020 400 0 0 {name=l68 lab=band3}
C {lab_pin.sym} 1060 430 0 1 {name=l69 lab=bank_outp3}
C {lab_pin.sym} 1060 400 0 1 {name=l70 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cbank_outp3 value="\{62.4f*cscale\}" m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l71 lab=bank_outp3}
C {lab_pin.sym} 1300 430 0 0 {name=l72 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cwire_outp3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l73 lab=bank_outp3}
C {lab_pin.sym} 1560 430 0 0 {name=l74 lab=vss}
C {nfet_lvt.sym} 1820 400 0 0 {name=Nswitch_outn0 l=20n nfin=6}
C {lab_pin.sym} 1840 370 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1800 400 0 0 {name=l76 lab=band0}
C {lab_pin.sym} 1840 430 0 1 {name=l77 lab=bank_outn0}
C {lab_pin.sym} 1840 400 0 1 {name=l78 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cbank_outn0 value="\{7.8f*cscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l79 lab=bank_outn0}
C {lab_pin.sym} 0 630 0 0 {name=l80 lab=vss}
C {capa.sym} 260 600 0 0 {name=Cwire_outn0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 260 570 0 0 {name=l81 lab=bank_outn0}
C {lab_pin.sym} 260 630 0 0 {name=l82 lab=vss}
C {nfet_lvt.sym} 520 600 0 0 {name=Nswitch_outn1 l=20n nfin=12}
C {lab_pin.sym} 540 570 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 500 600 0 0 {name=l84 lab=band1}
C {lab_pin.sym} 540 630 0 1 {name=l85 lab=bank_outn1}
C {lab_pin.sym} 540 600 0 1 {name=l86 lab=vss}
C {capa.sym} 780 600 0 0 {name=Cbank_outn1 value="\{15.6f*cscale\}" m=1}
C {lab_pin.sym} 780 570 0 0 {name=l87 lab=bank_outn1}
C {lab_pin.sym} 780 630 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 600 0 0 {name=Cwire_outn1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l89 lab=bank_outn1}
C {lab_pin.sym} 1040 630 0 0 {name=l90 lab=vss}
C {nfet_lvt.sym} 1300 600 0 0 {name=Nswitch_outn2 l=20n nfin=24}
C {lab_pin.sym} 1320 570 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 1280 600 0 0 {name=l92 lab=band2}
C {lab_pin.sym} 1320 630 0 1 {name=l93 lab=bank_outn2}
C {lab_pin.sym} 1320 600 0 1 {name=l94 lab=vss}
C {capa.sym} 1560 600 0 0 {name=Cbank_outn2 value="\{31.2f*cscale\}" m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l95 lab=bank_outn2}
C {lab_pin.sym} 1560 630 0 0 {name=l96 lab=vss}
C {capa.sym} 1820 600 0 0 {name=Cwire_outn2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1820 570 0 0 {name=l97 lab=bank_outn2}
C {lab_pin.sym} 1820 630 0 0 {name=l98 lab=vss}
C {nfet_lvt.sym} 0 800 0 0 {name=Nswitch_outn3 l=20n nfin=48}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=band3}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=bank_outn3}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=vss}
C {capa.sym} 260 800 0 0 {name=Cbank_outn3 value="\{62.4f*cscale\}" m=1}
C {lab_pin.sym} 260 770 0 0 {name=l103 lab=bank_outn3}
C {lab_pin.sym} 260 830 0 0 {name=l104 lab=vss}
C {capa.sym} 520 800 0 0 {name=Cwire_outn3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l105 lab=bank_outn3}
C {lab_pin.sym} 520 830 0 0 {name=l106 lab=vss}
C {capa.sym} 780 800 0 0 {name=Cwire_vps value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 780 770 0 0 {name=l107 lab=vps}
C {lab_pin.sym} 780 830 0 0 {name=l108 lab=vss}
C {capa.sym} 1040 800 0 0 {name=Cwire_vns value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l109 lab=vns}
C {lab_pin.sym} 1040 830 0 0 {name=l110 lab=vss}
C {capa.sym} 1300 800 0 0 {name=Cload_outp value="\{6f*cscale\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l_Cload_outp_a lab=outp}
C {lab_pin.sym} 1300 830 0 0 {name=l_Cload_outp_b lab=vss}
T {6f fixed load: slows band 0, which has speed to spare, for the divider's margin and a smaller bank step against the band span} 1280 845 0 0 0.2 0.2 {}
C {capa.sym} 1560 800 0 0 {name=Cload_outn value="\{6f*cscale\}" m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l_Cload_outn_a lab=outn}
C {lab_pin.sym} 1560 830 0 0 {name=l_Cload_outn_b lab=vss}
C {ipin.sym} 0 1100 0 0 {name=p1 lab=inp}
C {ipin.sym} 80 1100 0 0 {name=p2 lab=inn}
C {opin.sym} 160 1100 0 0 {name=p3 lab=outp}
C {opin.sym} 240 1100 0 0 {name=p4 lab=outn}
C {ipin.sym} 320 1100 0 0 {name=p5 lab=vbn}
C {ipin.sym} 400 1100 0 0 {name=p6 lab=vbp}
C {ipin.sym} 480 1100 0 0 {name=p7 lab=band3}
C {ipin.sym} 560 1100 0 0 {name=p8 lab=band2}
C {ipin.sym} 640 1100 0 0 {name=p9 lab=band1}
C {ipin.sym} 720 1100 0 0 {name=p10 lab=band0}
C {iopin.sym} 0 1140 0 0 {name=p11 lab=vdd}
C {iopin.sym} 80 1140 0 0 {name=p12 lab=vss}
