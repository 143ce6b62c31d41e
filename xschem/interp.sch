v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two equal inverters drive mid together, so its edge lands halfway between a and b; the output inverter restores the polarity} 0 -200 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 0 0 0 0 {name=Nap l=20n nfin=1 m=8}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vdd}
T {eight nfin=1 fingers a side (m=8, one device for the simulator): each finger draws its own threshold offset, so eight give an eighth of one finger's variance; with sixteen or twenty, or with six output fingers, the ring bench's start from its initial condition stopped on a collapsed time step at ff and -40 C} 60 -10 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 0 120 0 0 {name=Nan l=20n nfin=1 m=8}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {equal pmos and nmos: with the ring's edges this centres the odd rising step between its neighbours} 60 110 0 0 0.2 0.2 {}
C {pfet_lvt_m.sym} 800 0 0 0 {name=Nbp l=20n nfin=1 m=8}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l36 lab=vdd}
C {nfet_lvt_m.sym} 800 120 0 0 {name=Nbn l=20n nfin=1 m=8}
C {lab_pin.sym} 780 120 0 0 {name=l37 lab=b}
C {lab_pin.sym} 820 90 0 1 {name=l38 lab=mid}
C {lab_pin.sym} 820 120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=vss}
C {pfet_lvt_m.sym} 1300 0 0 0 {name=Nop l=20n nfin=1 m=3}
C {lab_pin.sym} 1280 0 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 1320 -30 0 1 {name=l66 lab=out}
C {lab_pin.sym} 1320 0 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l68 lab=vdd}
T {three nfin=1 fingers a side (m=3), as the first cut: mid's slow edge makes this pmos the largest single spread term, but six or more stopped the ring bench at ff and -40 C} 1360 -10 0 0 0.2 0.2 {}
C {nfet_lvt_m.sym} 1300 120 0 0 {name=Non l=20n nfin=1 m=3}
C {lab_pin.sym} 1280 120 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 1320 90 0 1 {name=l70 lab=out}
C {lab_pin.sym} 1320 120 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=l72 lab=vss}
C {capa.sym} 2100 120 0 0 {name=C1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 90 0 0 {name=l89 lab=mid}
C {lab_pin.sym} 2100 150 0 0 {name=l90 lab=vss}
C {ipin.sym} 0 300 0 0 {name=p1 lab=a}
C {ipin.sym} 100 300 0 0 {name=p2 lab=b}
C {opin.sym} 200 300 0 0 {name=p3 lab=out}
C {iopin.sym} 300 300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 300 0 0 {name=p5 lab=vss}
