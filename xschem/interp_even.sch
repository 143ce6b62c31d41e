v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the even phase, built like the odd interpolator but weighted to its own tap a: its output comes about 1.0 ps later than with the inputs tied, as late as the odd output comes (steps bench, seed-free run, 0.94 to 1.13 ps over tt, ss and ff)} 0 -200 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 0 0 0 0 {name=Nap l=20n nfin=1 m=15}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vdd}
T {fifteen nfin=1 fingers a side on a: one of the sixteen is moved to b, and b's pmos, still on while mid falls, holds the edge back (0.73 ps at tt)} 60 -10 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 0 120 0 0 {name=Nan l=20n nfin=1 m=15}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {pfet_lvt_m.sym} 800 0 0 0 {name=Nbp l=20n nfin=1 m=1}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l36 lab=vdd}
T {one finger a side on the next tap, so every tap still drives 32 input fingers and the ring's load stays as with tied inputs} 860 -10 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 800 120 0 0 {name=Nbn l=20n nfin=1 m=1}
C {lab_pin.sym} 780 120 0 0 {name=l37 lab=b}
C {lab_pin.sym} 820 90 0 1 {name=l38 lab=mid}
C {lab_pin.sym} 820 120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=vss}
C {pfet_lvt_m.sym} 1300 0 0 0 {name=Nop l=20n nfin=1 m=3}
C {lab_pin.sym} 1280 0 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 1320 -30 0 1 {name=l66 lab=out}
C {lab_pin.sym} 1320 0 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l68 lab=vdd}
T {output stage as in the odd interpolator, so both drive the mux input alike} 1360 -10 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 1300 120 0 0 {name=Non l=20n nfin=1 m=3}
C {lab_pin.sym} 1280 120 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 1320 90 0 1 {name=l70 lab=out}
C {lab_pin.sym} 1320 120 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=l72 lab=vss}
C {pfet_lvt_m.sym} 1800 0 0 0 {name=Nloadp l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 0 0 0 {name=l95 lab=mid}
C {lab_pin.sym} 1820 -30 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l98 lab=vdd}
C {nfet_lvt_m.sym} 1800 120 0 0 {name=Nloadn l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 120 0 0 {name=l91 lab=mid}
C {lab_pin.sym} 1820 90 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l94 lab=vss}
T {one gate finger a side as load on mid adds the last 0.27 ps at tt} 1860 110 0 0 0.2 0.2 {}
C {capa.sym} 2100 120 0 0 {name=C1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 90 0 0 {name=l89 lab=mid}
C {lab_pin.sym} 2100 150 0 0 {name=l90 lab=vss}
C {ipin.sym} 0 300 0 0 {name=p1 lab=a}
C {ipin.sym} 100 300 0 0 {name=p2 lab=b}
C {opin.sym} 200 300 0 0 {name=p3 lab=out}
C {iopin.sym} 300 300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 300 0 0 {name=p5 lab=vss}
