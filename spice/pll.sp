.subckt pll ref fb rst_n rst en fast pump_en force_lo force_mid force_hi spread_en connect vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 clk_div vdd vdd_logic vss
+ n=20 band=8 icp=32 mcode=0

* bias, detector, pump and filter; the pump has its own enable so that the start can hold it off, and fast bypasses
* the fixed share's gate filter through the start wait
xbias vdd vss en fast vctrl iref vbn vref_lo vref_mid vref_hi bias
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vzero iref icp5 icp4 icp3 icp2 icp1 icp0 pump_en force_lo force_mid force_hi vref_lo vref_mid vref_hi vdd vss cp
xlf vctrl vzero vss lf

* oscillator and feedback path
xring vbn seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7 ph8 ph9 vdd vss ring
xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vdd vss phases
xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 ptr4 ptr3 ptr2 ptr1 ptr0 load rst clk_div vdd vss mux
xdiv clk_div n4 n3 n2 n1 n0 rst fb load vdd vss div

* clk_fb domain logic, on its own supply so that the analog power is read alone
xctrl ref fb rst_n ptr4 ptr3 ptr2 ptr1 ptr0 n4 n3 n2 n1 n0 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ icp5 icp4 icp3 icp2 icp1 icp0 spread_en connect vdd_logic vss ctrl n={n} band={band} icp={icp} mcode={mcode}

* wire loads
cw_up up vss {0.15f*wire}
cw_upb upb vss {0.15f*wire}
cw_dn dn vss {0.15f*wire}
cw_dnb dnb vss {0.15f*wire}
cw_iref iref vss {0.15f*wire}
cw_vbn vbn vss {0.15f*wire}
cw_vref_lo vref_lo vss {0.15f*wire}
cw_vref_mid vref_mid vss {0.15f*wire}
cw_vref_hi vref_hi vss {0.15f*wire}
cw_load load vss {0.15f*wire}
cw_clk_div clk_div vss {0.15f*wire}
cw_p0 p0 vss {0.15f*wire}
cw_p1 p1 vss {0.15f*wire}
cw_p2 p2 vss {0.15f*wire}
cw_p3 p3 vss {0.15f*wire}
cw_p4 p4 vss {0.15f*wire}
cw_p5 p5 vss {0.15f*wire}
cw_p6 p6 vss {0.15f*wire}
cw_p7 p7 vss {0.15f*wire}
cw_p8 p8 vss {0.15f*wire}
cw_p9 p9 vss {0.15f*wire}
cw_p10 p10 vss {0.15f*wire}
cw_p11 p11 vss {0.15f*wire}
cw_p12 p12 vss {0.15f*wire}
cw_p13 p13 vss {0.15f*wire}
cw_p14 p14 vss {0.15f*wire}
cw_p15 p15 vss {0.15f*wire}
cw_p16 p16 vss {0.15f*wire}
cw_p17 p17 vss {0.15f*wire}
cw_p18 p18 vss {0.15f*wire}
cw_p19 p19 vss {0.15f*wire}
cw_ptr4 ptr4 vss {0.15f*wire}
cw_ptr3 ptr3 vss {0.15f*wire}
cw_ptr2 ptr2 vss {0.15f*wire}
cw_ptr1 ptr1 vss {0.15f*wire}
cw_ptr0 ptr0 vss {0.15f*wire}
cw_n4 n4 vss {0.15f*wire}
cw_n3 n3 vss {0.15f*wire}
cw_n2 n2 vss {0.15f*wire}
cw_n1 n1 vss {0.15f*wire}
cw_n0 n0 vss {0.15f*wire}
cw_seg14 seg14 vss {0.15f*wire}
cw_seg13 seg13 vss {0.15f*wire}
cw_seg12 seg12 vss {0.15f*wire}
cw_seg11 seg11 vss {0.15f*wire}
cw_seg10 seg10 vss {0.15f*wire}
cw_seg9 seg9 vss {0.15f*wire}
cw_seg8 seg8 vss {0.15f*wire}
cw_seg7 seg7 vss {0.15f*wire}
cw_seg6 seg6 vss {0.15f*wire}
cw_seg5 seg5 vss {0.15f*wire}
cw_seg4 seg4 vss {0.15f*wire}
cw_seg3 seg3 vss {0.15f*wire}
cw_seg2 seg2 vss {0.15f*wire}
cw_seg1 seg1 vss {0.15f*wire}
cw_seg0 seg0 vss {0.15f*wire}
cw_icp5 icp5 vss {0.15f*wire}
cw_icp4 icp4 vss {0.15f*wire}
cw_icp3 icp3 vss {0.15f*wire}
cw_icp2 icp2 vss {0.15f*wire}
cw_icp1 icp1 vss {0.15f*wire}
cw_icp0 icp0 vss {0.15f*wire}
.ends pll
