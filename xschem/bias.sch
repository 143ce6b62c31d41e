v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every device of 30 fins or more is drawn as fingers of 4 fins (2 for the fixed-share sink), so that each finger draws its own offset} -20 -200 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=Rtop value="\{1.75k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vref_hi}
T {taps at 0.335, 0.50 and 0.65 vdd, 40 mV inside the pump window at 0.665 V; 5k in all so the pump can force vctrl quickly} -20 45 0 0 0.2 0.2 {}
C {res.sym} 260 0 0 0 {name=Rhi value="\{0.75k*rscale\}" m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=vref_hi}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vref_mid}
C {res.sym} 520 0 0 0 {name=Rmid value="\{0.825k*rscale\}" m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vref_mid}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vref_lo}
C {res.sym} 780 0 0 0 {name=Rlo value="\{1.675k*rscale\}" m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=vref_lo}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
C {res.sym} 1040 0 0 0 {name=Rbias value="\{0.583k*rscale\}" m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=sense}
T {the core carries 0.35 vdd / Rbias, about 420 uA or forty Iunit, so its resistor and sense device add a fortieth of the noise power to the fixed share; same kind as the loop filter resistor} 1020 45 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 1300 0 0 0 {name=Nsense l=40n nfin=4 m=20}
C {lab_pin.sym} 1320 -30 0 1 {name=l11 lab=sense}
C {lab_pin.sym} 1280 0 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 1320 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l14 lab=vss}
C {nfet_lvt_m.sym} 1560 0 0 0 {name=Namp_sense l=20n nfin=4 m=60}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 lab=amp_diode}
C {lab_pin.sym} 1540 0 0 0 {name=l16 lab=sense}
C {lab_pin.sym} 1580 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=vss}
T {nfin=240: ten times the first cut, so the amplifier's noise against vref_hi stays small in the fixed share; the wide pair leaves the tail headroom at 0.665 V and -40 C} 1540 45 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 1820 0 0 0 {name=Namp_ref l=20n nfin=4 m=60}
C {lab_pin.sym} 1840 -30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 1800 0 0 0 {name=l20 lab=vref_hi}
C {lab_pin.sym} 1840 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1840 0 0 1 {name=l22 lab=vss}
C {pfet_lvt_m.sym} 0 200 0 0 {name=Namp_load l=40n nfin=4 m=10}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=amp_diode}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=amp_diode}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
C {pfet_lvt_m.sym} 260 200 0 0 {name=Namp_mirror l=40n nfin=4 m=10}
C {lab_pin.sym} 280 170 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=amp_diode}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=vdd}
C {nfet_lvt_m.sym} 520 200 0 0 {name=Ntail l=40n nfin=4 m=20}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=vss}
T {tail follows the output, so the amplifier biases itself} 500 245 0 0 0.2 0.2 {}
C {capa.sym} 780 200 0 0 {name=Ccomp value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 780 170 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 780 230 0 0 {name=l36 lab=vss}
T {dominant pole of the current loop, scaled with the amplifier so the pole stays put} 760 245 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 1040 200 0 0 {name=Nmirror l=40n nfin=2}
C {lab_pin.sym} 1060 170 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 1060 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l40 lab=vss}
C {pfet_lvt.sym} 1300 200 0 0 {name=Nbias_diode l=40n nfin=2}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vdd}
C {pfet_lvt.sym} 1560 200 0 0 {name=Niref l=40n nfin=2}
C {lab_pin.sym} 1580 170 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 1540 200 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1580 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l48 lab=vdd}
C {pfet_lvt.sym} 1820 200 0 0 {name=Nstart l=20n nfin=4}
C {lab_pin.sym} 1840 170 0 1 {name=l49 lab=gate}
C {lab_pin.sym} 1800 200 0 0 {name=l50 lab=start}
C {lab_pin.sym} 1840 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1840 200 0 1 {name=l52 lab=vdd}
T {nfin=4, start-up: pulls the gate up until the cell carries current; four fins for the larger core} 1800 245 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 0 400 0 0 {name=Nstart_sense l=40n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=start}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=vdd}
C {nfet_lvt.sym} 260 400 0 0 {name=Nstart_bleed l=20n nfin=1}
C {lab_pin.sym} 280 370 0 1 {name=l57 lab=start}
C {lab_pin.sym} 240 400 0 0 {name=l58 lab=vref_lo}
C {lab_pin.sym} 280 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l60 lab=vss}
T {weak pull-down, outvoted by the sense mirror once current flows} 240 445 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 520 400 0 0 {name=Nen_inv_p l=20n nfin=1}
C {lab_pin.sym} 540 370 0 1 {name=l61 lab=en_b}
C {lab_pin.sym} 500 400 0 0 {name=l62 lab=en}
C {lab_pin.sym} 540 430 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l64 lab=vdd}
C {nfet_lvt.sym} 780 400 0 0 {name=Nen_inv_n l=20n nfin=1}
C {lab_pin.sym} 800 370 0 1 {name=l65 lab=en_b}
C {lab_pin.sym} 760 400 0 0 {name=l66 lab=en}
C {lab_pin.sym} 800 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l68 lab=vss}
C {nfet_lvt.sym} 1040 400 0 0 {name=Nen_gate l=20n nfin=10}
C {lab_pin.sym} 1060 370 0 1 {name=l69 lab=gate}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=en_b}
C {lab_pin.sym} 1060 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l72 lab=vss}
C {pfet_lvt.sym} 1300 400 0 0 {name=Nen_start l=20n nfin=1}
C {lab_pin.sym} 1320 370 0 1 {name=l73 lab=start}
C {lab_pin.sym} 1280 400 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1320 430 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l76 lab=vdd}
C {nfet_lvt.sym} 1820 400 0 0 {name=Nen_vbn l=20n nfin=25}
C {lab_pin.sym} 1840 370 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 1800 400 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 1840 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1840 400 0 1 {name=l84 lab=vss}
T {nfin=25: holds vbn low while disabled, against the n side of the V-to-I at its present size} 1800 445 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 0 600 0 0 {name=Nfixed l=80n nfin=4 m=100}
C {lab_pin.sym} 20 570 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=fixed_gate}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=fixed_source}
C {lab_pin.sym} 20 600 0 1 {name=l88 lab=vdd}
T {nfin=400 l=80n: copies the 400-fin diode 1 to 1 through the gate filter; the 76 Ohm source resistors drop about 0.09 V, which cuts the pair's own noise and leaves about 0.3 V across it at tt} -20 645 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 260 600 0 0 {name=Nvtoi_p l=40n nfin=4 m=300}
C {lab_pin.sym} 280 570 0 1 {name=l89 lab=vsub}
C {lab_pin.sym} 240 600 0 0 {name=l90 lab=vctrl}
C {lab_pin.sym} 280 630 0 1 {name=l91 lab=degen_p}
C {lab_pin.sym} 280 600 0 1 {name=l92 lab=vdd}
T {nfin=1200: takes current away as vctrl falls and works in the lower half of the window; twenty-five times the first cut with a twenty-fifth of the degeneration, for five stages' current} 240 645 0 0 0.2 0.2 {}
C {res.sym} 520 600 0 0 {name=Rdegen_p value="\{1.31k*rscale\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l94 lab=degen_p}
T {1.31k: a twenty-fifth of the first cut with twenty-five times the device, so the gain at lock stays near the first cut's with the n side; the resistor's noise referred to vctrl is about 3 nV/rtHz} 500 645 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 780 600 0 0 {name=Nsub_diode l=80n nfin=4 m=100}
C {lab_pin.sym} 800 570 0 1 {name=l95 lab=vsub}
C {lab_pin.sym} 760 600 0 0 {name=l96 lab=vsub}
C {lab_pin.sym} 800 630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l98 lab=vss}
C {nfet_lvt_m.sym} 1040 600 0 0 {name=Nsub l=80n nfin=4 m=100}
C {lab_pin.sym} 1060 570 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 1020 600 0 0 {name=l100 lab=vsub}
C {lab_pin.sym} 1060 630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l102 lab=vss}
C {nfet_lvt_m.sym} 1300 600 0 0 {name=Nvtoi_n l=40n nfin=4 m=125}
C {lab_pin.sym} 1320 570 0 1 {name=l103 lab=vadd}
C {lab_pin.sym} 1280 600 0 0 {name=l104 lab=vctrl}
C {lab_pin.sym} 1320 630 0 1 {name=l105 lab=degen_n}
C {lab_pin.sym} 1320 600 0 1 {name=l106 lab=vss}
T {nfin=500: adds current as vctrl rises and works in the upper half of the window; twenty-five times the first cut} 1280 645 0 0 0.2 0.2 {}
C {res.sym} 1560 600 0 0 {name=Rdegen_n value="\{1.48k*rscale\}" m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l107 lab=degen_n}
C {lab_pin.sym} 1560 630 0 0 {name=l108 lab=vss}
C {pfet_lvt_m.sym} 1820 600 0 0 {name=Nadd_diode l=80n nfin=4 m=100}
C {lab_pin.sym} 1840 570 0 1 {name=l109 lab=vadd}
C {lab_pin.sym} 1800 600 0 0 {name=l110 lab=vadd}
C {lab_pin.sym} 1840 630 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1840 600 0 1 {name=l112 lab=vdd}
C {pfet_lvt_m.sym} 0 800 0 0 {name=Nadd l=80n nfin=4 m=100}
C {lab_pin.sym} 20 770 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} -20 800 0 0 {name=l114 lab=vadd}
C {lab_pin.sym} 20 830 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l116 lab=vdd}
C {nfet_lvt_m.sym} 260 800 0 0 {name=Nvbn_diode l=40n nfin=4 m=150}
C {lab_pin.sym} 280 770 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 240 800 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 280 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l120 lab=vss}
T {nfin=600: the five stages' starve devices, so the ring mirrors this branch 1 to 1; at 2 to 5 it gave the largest bias term (1.87 ps of 4.13 at tt wire 1, noise bench)} 240 845 0 0 0.2 0.2 {}
C {capa.sym} 1040 800 0 0 {name=Cwire_sense value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l129 lab=sense}
C {lab_pin.sym} 1040 830 0 0 {name=l130 lab=vss}
C {capa.sym} 1300 800 0 0 {name=Cwire_amp_diode value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l131 lab=amp_diode}
C {lab_pin.sym} 1300 830 0 0 {name=l132 lab=vss}
C {capa.sym} 1560 800 0 0 {name=Cwire_tail value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 770 0 0 {name=l133 lab=tail}
C {lab_pin.sym} 1560 830 0 0 {name=l134 lab=vss}
C {capa.sym} 1820 800 0 0 {name=Cwire_gate value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1820 770 0 0 {name=l135 lab=gate}
C {lab_pin.sym} 1820 830 0 0 {name=l136 lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cwire_pbias value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 0 1030 0 0 {name=l138 lab=vss}
C {capa.sym} 260 1000 0 0 {name=Cwire_start value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 260 970 0 0 {name=l139 lab=start}
C {lab_pin.sym} 260 1030 0 0 {name=l140 lab=vss}
C {capa.sym} 520 1000 0 0 {name=Cwire_en_b value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l141 lab=en_b}
C {lab_pin.sym} 520 1030 0 0 {name=l142 lab=vss}
C {capa.sym} 780 1000 0 0 {name=Cwire_degen_p value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 780 970 0 0 {name=l143 lab=degen_p}
C {lab_pin.sym} 780 1030 0 0 {name=l144 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cwire_degen_n value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l145 lab=degen_n}
C {lab_pin.sym} 1040 1030 0 0 {name=l146 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=Cwire_vsub value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l147 lab=vsub}
C {lab_pin.sym} 1300 1030 0 0 {name=l148 lab=vss}
C {capa.sym} 1560 1000 0 0 {name=Cwire_vadd value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 970 0 0 {name=l149 lab=vadd}
C {lab_pin.sym} 1560 1030 0 0 {name=l150 lab=vss}
C {nfet_lvt_m.sym} 0 1200 0 0 {name=Nfixed_sink l=40n nfin=2 m=125}
C {lab_pin.sym} 20 1170 0 1 {name=l_Nfixed_sink_d lab=pfixed}
C {lab_pin.sym} -20 1200 0 0 {name=l_Nfixed_sink_g lab=gate}
C {lab_pin.sym} 20 1230 0 1 {name=l_Nfixed_sink_s lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l_Nfixed_sink_b lab=vss}
T {nfin=250: 3.1 times Nsense, the fixed share of the five-stage diode branch (about 1.15 mA at tt, the drain sitting at 0.2 V)} -20 1245 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 260 1200 0 0 {name=Nfixed_diode l=80n nfin=4 m=100}
C {lab_pin.sym} 280 1170 0 1 {name=l_Nfixed_diode_d lab=pfixed}
C {lab_pin.sym} 240 1200 0 0 {name=l_Nfixed_diode_g lab=pfixed}
C {lab_pin.sym} 280 1230 0 1 {name=l_Nfixed_diode_s lab=fixed_diode_source}
C {lab_pin.sym} 280 1200 0 1 {name=l_Nfixed_diode_b lab=vdd}
T {nfin=400 l=80n: twice the minimum length for flicker, about 3 uA a fin} 240 1245 0 0 0.2 0.2 {}
C {res.sym} 780 1200 0 0 {name=Rfixed_source value="\{76*rscale\}" m=1}
C {lab_pin.sym} 780 1170 0 0 {name=l_Rfixed_source_a lab=vdd}
C {lab_pin.sym} 780 1230 0 0 {name=l_Rfixed_source_b lab=fixed_source}
T {76 Ohm under each side of the pmos pair, matched so the copy is 1 to 1} 760 1245 0 0 0.2 0.2 {}
C {res.sym} 1040 1200 0 0 {name=Rfixed_diode_source value="\{76*rscale\}" m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l_Rfixed_diode_source_a lab=vdd}
C {lab_pin.sym} 1040 1230 0 0 {name=l_Rfixed_diode_source_b lab=fixed_diode_source}
C {capa.sym} 1300 1200 0 0 {name=Cwire_fixed_source value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l_Cwire_fixed_source_a lab=fixed_source}
C {lab_pin.sym} 1300 1230 0 0 {name=l_Cwire_fixed_source_b lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cwire_fixed_diode_source value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l_Cwire_fixed_diode_source_a lab=fixed_diode_source}
C {lab_pin.sym} 1560 1230 0 0 {name=l_Cwire_fixed_diode_source_b lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cwire_pfixed value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l_Cwire_pfixed_a lab=pfixed}
C {lab_pin.sym} 520 1230 0 0 {name=l_Cwire_pfixed_b lab=vss}
T {nfin=80: forty times Nmirror, so pbias and iref stay at Iunit} 1280 45 0 0 0.2 0.2 {}
T {nfin=10: holds the gate low against the larger amplifier while disabled} 1020 445 0 0 0.2 0.2 {}
T {l=80n nfin=400, all four V-to-I mirrors: twice the first cut's length for flicker; at 100 fins vsub sat at 0.34 V at ss 125 C and left Nvtoi_p in triode at the window's bottom (half the mid-window slope at 0.18 V), at 400 fins 0.79 of it} 760 645 0 0 0.2 0.2 {}
C {res.sym} 0 1350 0 0 {name=Rfilter value="\{2Meg*rscale\}" m=1}
C {lab_pin.sym} 0 1320 0 0 {name=l_Rfilter_a lab=pfixed}
C {lab_pin.sym} 0 1380 0 0 {name=l_Rfilter_b lab=fixed_gate}
T {2 MOhm with 8 pF: pole near 10 kHz, under the 100 kHz of the plan; the resistor's own current noise into 8 pF is 1.8 nV/rtHz at 1 MHz; the gate leakage of the 400-fin pair drops about a millivolt across it at 125 C} -20 1395 0 0 0.2 0.2 {}
C {capa.sym} 260 1350 0 0 {name=Cfilter value="\{8p*cscale\}" m=1}
C {lab_pin.sym} 260 1320 0 0 {name=l_Cfilter_a lab=fixed_gate}
C {lab_pin.sym} 260 1380 0 0 {name=l_Cfilter_b lab=vss}
T {to vss: at power-up the gate starts low, so the fixed share starts full and the diode charges the gate quickly through the bypass} 240 1425 0 0 0.2 0.2 {}
C {nfet_lvt.sym} 520 1350 0 0 {name=Nbypass_n l=20n nfin=8}
C {lab_pin.sym} 540 1320 0 1 {name=l_Nbypass_n_d lab=pfixed}
C {lab_pin.sym} 500 1350 0 0 {name=l_Nbypass_n_g lab=fast}
C {lab_pin.sym} 540 1380 0 1 {name=l_Nbypass_n_s lab=fixed_gate}
C {lab_pin.sym} 540 1350 0 1 {name=l_Nbypass_n_b lab=vss}
C {pfet_lvt.sym} 780 1350 0 0 {name=Nbypass_p l=20n nfin=8}
C {lab_pin.sym} 800 1320 0 1 {name=l_Nbypass_p_d lab=pfixed}
C {lab_pin.sym} 760 1350 0 0 {name=l_Nbypass_p_g lab=fast_b}
C {lab_pin.sym} 800 1380 0 1 {name=l_Nbypass_p_s lab=fixed_gate}
C {lab_pin.sym} 800 1350 0 1 {name=l_Nbypass_p_b lab=vdd}
T {nfin=8 each, bypass of the filter while fast is high (the sequencer's start wait): the gate settles with a time constant of about 15 ns (fitted to the ring's period in the start-up bench, ff -40 C wire 1) against the 512 ns wait; both kinds, since the gate sits near 0.3 V at every corner} 500 1395 0 0 0.2 0.2 {}
C {pfet_lvt.sym} 1040 1350 0 0 {name=Nfast_inv_p l=20n nfin=1}
C {lab_pin.sym} 1060 1320 0 1 {name=l_Nfast_inv_p_d lab=fast_b}
C {lab_pin.sym} 1020 1350 0 0 {name=l_Nfast_inv_p_g lab=fast}
C {lab_pin.sym} 1060 1380 0 1 {name=l_Nfast_inv_p_s lab=vdd}
C {lab_pin.sym} 1060 1350 0 1 {name=l_Nfast_inv_p_b lab=vdd}
C {nfet_lvt.sym} 1300 1350 0 0 {name=Nfast_inv_n l=20n nfin=1}
C {lab_pin.sym} 1320 1320 0 1 {name=l_Nfast_inv_n_d lab=fast_b}
C {lab_pin.sym} 1280 1350 0 0 {name=l_Nfast_inv_n_g lab=fast}
C {lab_pin.sym} 1320 1380 0 1 {name=l_Nfast_inv_n_s lab=vss}
C {lab_pin.sym} 1320 1350 0 1 {name=l_Nfast_inv_n_b lab=vss}
T {nfin=1: the bypass's gate inverter, switched once at the end of the start wait} 1020 1395 0 0 0.2 0.2 {}
C {capa.sym} 1560 1350 0 0 {name=Cwire_fixed_gate value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 1320 0 0 {name=l_Cwire_fixed_gate_a lab=fixed_gate}
C {lab_pin.sym} 1560 1380 0 0 {name=l_Cwire_fixed_gate_b lab=vss}
C {capa.sym} 1820 1350 0 0 {name=Cwire_fast_b value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1820 1320 0 0 {name=l_Cwire_fast_b_a lab=fast_b}
C {lab_pin.sym} 1820 1380 0 0 {name=l_Cwire_fast_b_b lab=vss}
C {iopin.sym} 0 1500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 1500 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 1500 0 0 {name=p3 lab=en}
C {ipin.sym} 240 1500 0 0 {name=p4 lab=fast}
C {ipin.sym} 320 1500 0 0 {name=p5 lab=vctrl}
C {opin.sym} 400 1500 0 0 {name=p6 lab=iref}
C {opin.sym} 480 1500 0 0 {name=p7 lab=vbn}
C {opin.sym} 640 1500 0 0 {name=p9 lab=vref_lo}
C {opin.sym} 720 1500 0 0 {name=p10 lab=vref_mid}
C {opin.sym} 800 1500 0 0 {name=p11 lab=vref_hi}
