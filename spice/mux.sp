.subckt mux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 ptr4 ptr3 ptr2 ptr1 ptr0 load rst clk_div vdd vss

* pointer buffers, predecoder, load latch and strobe
xcontrol ptr4 ptr3 ptr2 ptr1 ptr0 load rst clk_div clk_div_b high_b0 high_b1 high_b2 high_b3 high_b4 low_b0 low_b1
+ low_b2 low_b3 strobe strobe_b vdd vss mux_control

* select slices: phase j decodes high_b(j/4) and low_b(j mod 4); reset presets phase 0 and clears the others
xslice0 p0 high_b0 low_b0 rst vss strobe strobe_b gated_b0 vdd vss mux_slice
xslice1 p1 high_b0 low_b1 vss rst strobe strobe_b gated_b1 vdd vss mux_slice
xslice2 p2 high_b0 low_b2 vss rst strobe strobe_b gated_b2 vdd vss mux_slice
xslice3 p3 high_b0 low_b3 vss rst strobe strobe_b gated_b3 vdd vss mux_slice
xslice4 p4 high_b1 low_b0 vss rst strobe strobe_b gated_b4 vdd vss mux_slice
xslice5 p5 high_b1 low_b1 vss rst strobe strobe_b gated_b5 vdd vss mux_slice
xslice6 p6 high_b1 low_b2 vss rst strobe strobe_b gated_b6 vdd vss mux_slice
xslice7 p7 high_b1 low_b3 vss rst strobe strobe_b gated_b7 vdd vss mux_slice
xslice8 p8 high_b2 low_b0 vss rst strobe strobe_b gated_b8 vdd vss mux_slice
xslice9 p9 high_b2 low_b1 vss rst strobe strobe_b gated_b9 vdd vss mux_slice
xslice10 p10 high_b2 low_b2 vss rst strobe strobe_b gated_b10 vdd vss mux_slice
xslice11 p11 high_b2 low_b3 vss rst strobe strobe_b gated_b11 vdd vss mux_slice
xslice12 p12 high_b3 low_b0 vss rst strobe strobe_b gated_b12 vdd vss mux_slice
xslice13 p13 high_b3 low_b1 vss rst strobe strobe_b gated_b13 vdd vss mux_slice
xslice14 p14 high_b3 low_b2 vss rst strobe strobe_b gated_b14 vdd vss mux_slice
xslice15 p15 high_b3 low_b3 vss rst strobe strobe_b gated_b15 vdd vss mux_slice
xslice16 p16 high_b4 low_b0 vss rst strobe strobe_b gated_b16 vdd vss mux_slice
xslice17 p17 high_b4 low_b1 vss rst strobe strobe_b gated_b17 vdd vss mux_slice
xslice18 p18 high_b4 low_b2 vss rst strobe strobe_b gated_b18 vdd vss mux_slice
xslice19 p19 high_b4 low_b3 vss rst strobe strobe_b gated_b19 vdd vss mux_slice

* output tree: phase j in group j mod 5
xtree gated_b0 gated_b1 gated_b2 gated_b3 gated_b4 gated_b5 gated_b6 gated_b7 gated_b8 gated_b9 gated_b10 gated_b11 gated_b12 gated_b13 gated_b14 gated_b15 gated_b16 gated_b17 gated_b18 gated_b19
+ clk_div_b clk_div vdd vss mux_tree

* wire loads
cw_high_b0 high_b0 vss {0.15f*wire}
cw_high_b1 high_b1 vss {0.15f*wire}
cw_high_b2 high_b2 vss {0.15f*wire}
cw_high_b3 high_b3 vss {0.15f*wire}
cw_high_b4 high_b4 vss {0.15f*wire}
cw_low_b0 low_b0 vss {0.15f*wire}
cw_low_b1 low_b1 vss {0.15f*wire}
cw_low_b2 low_b2 vss {0.15f*wire}
cw_low_b3 low_b3 vss {0.15f*wire}
cw_strobe strobe vss {0.15f*wire}
cw_strobe_b strobe_b vss {0.15f*wire}
cw_clk_div_b clk_div_b vss {0.15f*wire}
cw_gated_b0 gated_b0 vss {0.15f*wire}
cw_gated_b1 gated_b1 vss {0.15f*wire}
cw_gated_b2 gated_b2 vss {0.15f*wire}
cw_gated_b3 gated_b3 vss {0.15f*wire}
cw_gated_b4 gated_b4 vss {0.15f*wire}
cw_gated_b5 gated_b5 vss {0.15f*wire}
cw_gated_b6 gated_b6 vss {0.15f*wire}
cw_gated_b7 gated_b7 vss {0.15f*wire}
cw_gated_b8 gated_b8 vss {0.15f*wire}
cw_gated_b9 gated_b9 vss {0.15f*wire}
cw_gated_b10 gated_b10 vss {0.15f*wire}
cw_gated_b11 gated_b11 vss {0.15f*wire}
cw_gated_b12 gated_b12 vss {0.15f*wire}
cw_gated_b13 gated_b13 vss {0.15f*wire}
cw_gated_b14 gated_b14 vss {0.15f*wire}
cw_gated_b15 gated_b15 vss {0.15f*wire}
cw_gated_b16 gated_b16 vss {0.15f*wire}
cw_gated_b17 gated_b17 vss {0.15f*wire}
cw_gated_b18 gated_b18 vss {0.15f*wire}
cw_gated_b19 gated_b19 vss {0.15f*wire}

.ends mux
