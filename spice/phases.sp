.subckt phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vdd vss
xp0 ph0 ph1 p0 vdd vss interp_even
xp1 ph0 ph1 p1 vdd vss interp
xp2 ph1 ph2 p2 vdd vss interp_even
xp3 ph1 ph2 p3 vdd vss interp
xp4 ph2 ph3 p4 vdd vss interp_even
xp5 ph2 ph3 p5 vdd vss interp
xp6 ph3 ph4 p6 vdd vss interp_even
xp7 ph3 ph4 p7 vdd vss interp
xp8 ph4 ph5 p8 vdd vss interp_even
xp9 ph4 ph5 p9 vdd vss interp
xp10 ph5 ph6 p10 vdd vss interp_even
xp11 ph5 ph6 p11 vdd vss interp
xp12 ph6 ph7 p12 vdd vss interp_even
xp13 ph6 ph7 p13 vdd vss interp
xp14 ph7 ph8 p14 vdd vss interp_even
xp15 ph7 ph8 p15 vdd vss interp
xp16 ph8 ph9 p16 vdd vss interp_even
xp17 ph8 ph9 p17 vdd vss interp
xp18 ph9 ph0 p18 vdd vss interp_even
xp19 ph9 ph0 p19 vdd vss interp
.ends
