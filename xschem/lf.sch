v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {res.sym} 0 0 0 0 {name=R1 value="\{5k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vzero}
C {capa.sym} 400 0 0 0 {name=C1 value="\{90p*cscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vzero}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
C {capa.sym} 800 0 0 0 {name=C2 value="\{1.5p*cscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=vzero}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=vss}
C {iopin.sym} -300 450 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 480 0 0 {name=p2 lab=vzero}
C {iopin.sym} -300 510 0 0 {name=p3 lab=vss}
