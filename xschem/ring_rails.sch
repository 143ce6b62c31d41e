v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one pair of rails for all five stages: the nmos source sets the ring's current from vbn, and the amplifier moves the pmos source until the rails' midpoint sits at vdd / 2, so an offset anywhere here moves the frequency and not one stage's delay} 0 -240 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 0 0 0 0 {name=Nsource_n l=40n nfin=4 m=119}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vns}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {476 fins against the bias cell's 600-fin vbn diode: 0.79 of its current, which centres the bank between band 0 at vref_hi (5.05 GHz or more at ss 125 C) and band 15 at vref_lo (2.475 GHz or less at ff -40 C)} -20 45 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 260 0 0 0 {name=Nsource_p l=40n nfin=4 m=119}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vps}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {same size as the nmos source, so both rails keep about 0.16 V across their source at ss} 240 45 0 0 0.2 0.2 {}
C {capa.sym} 520 0 0 0 {name=Cdecouple value="\{1.5p*cscale\}" m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vps}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vns}
T {the five stages' former 300f each, in one place; it holds the rails' difference over a cycle and leaves the common mode to the amplifier} 500 45 0 0 0.2 0.2 {}
C {res.sym} 780 0 0 0 {name=Rsense_p value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=vps}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=cm}
C {res.sym} 1040 0 0 0 {name=Rsense_n value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=cm}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=vns}
T {40k each: about 4 uA across the rails, under 0.5 % of the ring's current} 1020 45 0 0 0.2 0.2 {}
C {res.sym} 1300 0 0 0 {name=Rhalf_top value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=half}
C {res.sym} 1560 0 0 0 {name=Rhalf_bottom value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l17 lab=half}
C {lab_pin.sym} 1560 30 0 0 {name=l18 lab=vss}
C {nfet_lvt_m.sym} 0 200 0 0 {name=Namp_cm l=40n nfin=1 m=36}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=amp_diode}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=cm}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=vss}
T {the midpoint on the diode side, so a high midpoint raises pgate and takes current from vps} -20 245 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 260 200 0 0 {name=Namp_ref l=40n nfin=1 m=36}
C {lab_pin.sym} 280 170 0 1 {name=l23 lab=pgate}
C {lab_pin.sym} 240 200 0 0 {name=l24 lab=half}
C {lab_pin.sym} 280 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l26 lab=vss}
C {pfet_lvt_m.sym} 520 200 0 0 {name=Namp_load l=40n nfin=1 m=36}
C {lab_pin.sym} 540 170 0 1 {name=l27 lab=amp_diode}
C {lab_pin.sym} 500 200 0 0 {name=l28 lab=amp_diode}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l30 lab=vdd}
T {pair and loads as 36 fingers of 1 fin each: every 10 mV of midpoint offset moves the taps' swing against the interpolators' threshold and the even steps against the odd by about 0.7 ps (tt wire 1), and 36 fingers a device hold the offset near 5 mV at the capacitance of a few fins; a capacitor from pgate to vss made the loop ring} 500 245 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 780 200 0 0 {name=Namp_mirror l=40n nfin=1 m=36}
C {lab_pin.sym} 800 170 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 760 200 0 0 {name=l32 lab=amp_diode}
C {lab_pin.sym} 800 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l34 lab=vdd}
C {nfet_lvt.sym} 1040 200 0 0 {name=Ntail l=40n nfin=20}
C {lab_pin.sym} 1060 170 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1060 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l38 lab=vss}
T {nfin=20 off vbn: about 40 uA at tt, a thirtieth of the diode, so the amplifier follows the ring's current and is off while the bias cell is} 1020 245 0 0 0.2 0.2 {}
C {capa.sym} 1300 200 0 0 {name=Cmiller value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 1300 230 0 0 {name=l40 lab=vps}
T {Miller capacitor across the pmos source, which is the loop's second stage: it splits the poles at pgate and at the rails; without it the loop held a 500 MHz oscillation at band 15, ff -40 C} 1280 245 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwire_cm value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=cm}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {capa.sym} 260 400 0 0 {name=Cwire_half value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 260 370 0 0 {name=l43 lab=half}
C {lab_pin.sym} 260 430 0 0 {name=l44 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cwire_tail value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 520 430 0 0 {name=l46 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cwire_amp_diode value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 780 370 0 0 {name=l47 lab=amp_diode}
C {lab_pin.sym} 780 430 0 0 {name=l48 lab=vss}
C {capa.sym} 1040 400 0 0 {name=Cwire_pgate value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} 1040 430 0 0 {name=l50 lab=vss}
C {capa.sym} 1300 400 0 0 {name=Cwire_vps value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l51 lab=vps}
C {lab_pin.sym} 1300 430 0 0 {name=l52 lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cwire_vns value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l53 lab=vns}
C {lab_pin.sym} 1560 430 0 0 {name=l54 lab=vss}
C {ipin.sym} 0 600 0 0 {name=p1 lab=vbn}
C {opin.sym} 80 600 0 0 {name=p2 lab=vps}
C {opin.sym} 160 600 0 0 {name=p3 lab=vns}
C {iopin.sym} 0 640 0 0 {name=p4 lab=vdd}
C {iopin.sym} 80 640 0 0 {name=p5 lab=vss}
