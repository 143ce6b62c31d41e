* presets are parameters: n, band, icp and mcode, the modulator input m in 1/32 steps (0 to 63)
* band leaves the logic decoded into the bank's segments seg14..seg0, seg k high when band > k
* the logic runs in Icarus through d_cosim, so the deck's folder must hold ctrl_cosim.vvp from build/rtl
* the presets are in place within 100 ps of time zero without clk_ref; rst_n high holds the controller
* in its closed-loop test mode and releases the clk_fb domain, which takes clk_ref edges
* ctrl_logic is the logic with its bridges: outputs are the bridges' ramps, for a deck that rounds them itself.
* ctrl drives the outputs through kit buffers, as the logic's cells drive the transistor nets.
.subckt ctrl_logic clk_ref clk_fb rst_n spread_en ptr4_bridge ptr3_bridge ptr2_bridge ptr1_bridge ptr0_bridge
+ n4_bridge n3_bridge n2_bridge n1_bridge n0_bridge seg14_bridge seg13_bridge seg12_bridge seg11_bridge seg10_bridge
+ seg9_bridge seg8_bridge seg7_bridge seg6_bridge seg5_bridge seg4_bridge seg3_bridge seg2_bridge seg1_bridge
+ seg0_bridge icp5_bridge icp4_bridge icp3_bridge icp2_bridge icp1_bridge icp0_bridge vdd vss
+ n=20 band=8 icp=32 mcode=0

* preset bits are tie-offs read from the vdd rail. A bridge threshold at mid-rail reads a one,
* one above the rail reads a zero, because ngspice can't select a node by parameter.
.func tie(value, k) {vdd*(2 - 1.5*(floor(value/2**k) - 2*floor(value/2**(k+1))))}

.model tie_n4_model adc_bridge in_low={tie(n,4)} in_high={tie(n,4)} rise_delay=1p fall_delay=1p
atie_n4 [%vd(vdd vss)] [tie_n4] tie_n4_model
.model tie_n3_model adc_bridge in_low={tie(n,3)} in_high={tie(n,3)} rise_delay=1p fall_delay=1p
atie_n3 [%vd(vdd vss)] [tie_n3] tie_n3_model
.model tie_n2_model adc_bridge in_low={tie(n,2)} in_high={tie(n,2)} rise_delay=1p fall_delay=1p
atie_n2 [%vd(vdd vss)] [tie_n2] tie_n2_model
.model tie_n1_model adc_bridge in_low={tie(n,1)} in_high={tie(n,1)} rise_delay=1p fall_delay=1p
atie_n1 [%vd(vdd vss)] [tie_n1] tie_n1_model
.model tie_n0_model adc_bridge in_low={tie(n,0)} in_high={tie(n,0)} rise_delay=1p fall_delay=1p
atie_n0 [%vd(vdd vss)] [tie_n0] tie_n0_model

.model tie_band3_model adc_bridge in_low={tie(band,3)} in_high={tie(band,3)} rise_delay=1p fall_delay=1p
atie_band3 [%vd(vdd vss)] [tie_band3] tie_band3_model
.model tie_band2_model adc_bridge in_low={tie(band,2)} in_high={tie(band,2)} rise_delay=1p fall_delay=1p
atie_band2 [%vd(vdd vss)] [tie_band2] tie_band2_model
.model tie_band1_model adc_bridge in_low={tie(band,1)} in_high={tie(band,1)} rise_delay=1p fall_delay=1p
atie_band1 [%vd(vdd vss)] [tie_band1] tie_band1_model
.model tie_band0_model adc_bridge in_low={tie(band,0)} in_high={tie(band,0)} rise_delay=1p fall_delay=1p
atie_band0 [%vd(vdd vss)] [tie_band0] tie_band0_model

.model tie_icp5_model adc_bridge in_low={tie(icp,5)} in_high={tie(icp,5)} rise_delay=1p fall_delay=1p
atie_icp5 [%vd(vdd vss)] [tie_icp5] tie_icp5_model
.model tie_icp4_model adc_bridge in_low={tie(icp,4)} in_high={tie(icp,4)} rise_delay=1p fall_delay=1p
atie_icp4 [%vd(vdd vss)] [tie_icp4] tie_icp4_model
.model tie_icp3_model adc_bridge in_low={tie(icp,3)} in_high={tie(icp,3)} rise_delay=1p fall_delay=1p
atie_icp3 [%vd(vdd vss)] [tie_icp3] tie_icp3_model
.model tie_icp2_model adc_bridge in_low={tie(icp,2)} in_high={tie(icp,2)} rise_delay=1p fall_delay=1p
atie_icp2 [%vd(vdd vss)] [tie_icp2] tie_icp2_model
.model tie_icp1_model adc_bridge in_low={tie(icp,1)} in_high={tie(icp,1)} rise_delay=1p fall_delay=1p
atie_icp1 [%vd(vdd vss)] [tie_icp1] tie_icp1_model
.model tie_icp0_model adc_bridge in_low={tie(icp,0)} in_high={tie(icp,0)} rise_delay=1p fall_delay=1p
atie_icp0 [%vd(vdd vss)] [tie_icp0] tie_icp0_model

.model tie_mcode6_model adc_bridge in_low={tie(mcode,6)} in_high={tie(mcode,6)} rise_delay=1p fall_delay=1p
atie_mcode6 [%vd(vdd vss)] [tie_mcode6] tie_mcode6_model
.model tie_mcode5_model adc_bridge in_low={tie(mcode,5)} in_high={tie(mcode,5)} rise_delay=1p fall_delay=1p
atie_mcode5 [%vd(vdd vss)] [tie_mcode5] tie_mcode5_model
.model tie_mcode4_model adc_bridge in_low={tie(mcode,4)} in_high={tie(mcode,4)} rise_delay=1p fall_delay=1p
atie_mcode4 [%vd(vdd vss)] [tie_mcode4] tie_mcode4_model
.model tie_mcode3_model adc_bridge in_low={tie(mcode,3)} in_high={tie(mcode,3)} rise_delay=1p fall_delay=1p
atie_mcode3 [%vd(vdd vss)] [tie_mcode3] tie_mcode3_model
.model tie_mcode2_model adc_bridge in_low={tie(mcode,2)} in_high={tie(mcode,2)} rise_delay=1p fall_delay=1p
atie_mcode2 [%vd(vdd vss)] [tie_mcode2] tie_mcode2_model
.model tie_mcode1_model adc_bridge in_low={tie(mcode,1)} in_high={tie(mcode,1)} rise_delay=1p fall_delay=1p
atie_mcode1 [%vd(vdd vss)] [tie_mcode1] tie_mcode1_model
.model tie_mcode0_model adc_bridge in_low={tie(mcode,0)} in_high={tie(mcode,0)} rise_delay=1p fall_delay=1p
atie_mcode0 [%vd(vdd vss)] [tie_mcode0] tie_mcode0_model

* analog inputs
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ainputs [%vd(clk_ref vss) %vd(clk_fb vss) %vd(rst_n vss) %vd(spread_en vss)] [ref_digital clk_digital rst_n_digital spread_digital] input_bridge

* logic. d_cosim truncates the time step to place an output that comes later than its delay after
* the input, so the delay of 100 ps is kept above the deck's largest step.
.model logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=100p
alogic [ref_digital clk_digital rst_n_digital spread_digital
+ tie_n4 tie_n3 tie_n2 tie_n1 tie_n0 tie_band3 tie_band2 tie_band1 tie_band0 tie_icp5 tie_icp4
+ tie_icp3 tie_icp2 tie_icp1 tie_icp0 tie_mcode6 tie_mcode5 tie_mcode4 tie_mcode3 tie_mcode2 tie_mcode1 tie_mcode0]
+ [ptr4_digital ptr3_digital ptr2_digital ptr1_digital ptr0_digital n4_digital n3_digital n2_digital n1_digital n0_digital
+ seg14_digital seg13_digital seg12_digital seg11_digital seg10_digital seg9_digital seg8_digital seg7_digital
+ seg6_digital seg5_digital seg4_digital seg3_digital seg2_digital seg1_digital seg0_digital icp5_digital
+ icp4_digital icp3_digital icp2_digital icp1_digital icp0_digital] logic

* output bridges with 10 ps ramps
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
aoutputs [ptr4_digital ptr3_digital ptr2_digital ptr1_digital ptr0_digital n4_digital n3_digital n2_digital n1_digital n0_digital
+ seg14_digital seg13_digital seg12_digital seg11_digital seg10_digital seg9_digital seg8_digital seg7_digital
+ seg6_digital seg5_digital seg4_digital seg3_digital seg2_digital seg1_digital seg0_digital icp5_digital
+ icp4_digital icp3_digital icp2_digital icp1_digital icp0_digital]
+ [ptr4_bridge ptr3_bridge ptr2_bridge ptr1_bridge ptr0_bridge n4_bridge n3_bridge n2_bridge n1_bridge n0_bridge
+ seg14_bridge seg13_bridge seg12_bridge seg11_bridge seg10_bridge seg9_bridge seg8_bridge seg7_bridge seg6_bridge
+ seg5_bridge seg4_bridge seg3_bridge seg2_bridge seg1_bridge seg0_bridge icp5_bridge icp4_bridge icp3_bridge
+ icp2_bridge icp1_bridge icp0_bridge] output_bridge
.ends ctrl_logic

.subckt ctrl clk_ref clk_fb rst_n ptr4 ptr3 ptr2 ptr1 ptr0 n4 n3 n2 n1 n0 seg14 seg13 seg12 seg11 seg10 seg9 seg8
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 icp5 icp4 icp3 icp2 icp1 icp0 spread_en connect vdd vss
+ n=20 band=8 icp=32 mcode=0
xlogic clk_ref clk_fb rst_n spread_en ptr4_bridge ptr3_bridge ptr2_bridge ptr1_bridge ptr0_bridge n4_bridge
+ n3_bridge n2_bridge n1_bridge n0_bridge seg14_bridge seg13_bridge seg12_bridge seg11_bridge seg10_bridge seg9_bridge
+ seg8_bridge seg7_bridge seg6_bridge seg5_bridge seg4_bridge seg3_bridge seg2_bridge seg1_bridge seg0_bridge
+ icp5_bridge icp4_bridge icp3_bridge icp2_bridge icp1_bridge icp0_bridge vdd vss ctrl_logic n={n} band={band}
+ icp={icp} mcode={mcode}

* outputs through kit buffers. Each bridge drives its buffer through 4 kOhm into 1 fF to round its
* ramp. With the sharp ramp on a BSIM-CMG gate the time step collapsed at the first edges.
* The bridges read 0 until the logic's first outputs, 100 ps and more after time zero, so a run that
* starts from a saved state holds connect low until the presets are out, and the 1 fF keeps each level.
.model bridge_switch sw vt={vdd/2} vh=0 ron=1 roff=1e13
sptr4 ptr4_bridge ptr4_passed connect vss bridge_switch
rptr4 ptr4_passed ptr4_driven {4k*rscale}
xptr4 vss vdd ptr4_driven ptr4 BUFx2_ASAP7_75t_L
sptr3 ptr3_bridge ptr3_passed connect vss bridge_switch
rptr3 ptr3_passed ptr3_driven {4k*rscale}
xptr3 vss vdd ptr3_driven ptr3 BUFx2_ASAP7_75t_L
sptr2 ptr2_bridge ptr2_passed connect vss bridge_switch
rptr2 ptr2_passed ptr2_driven {4k*rscale}
xptr2 vss vdd ptr2_driven ptr2 BUFx2_ASAP7_75t_L
sptr1 ptr1_bridge ptr1_passed connect vss bridge_switch
rptr1 ptr1_passed ptr1_driven {4k*rscale}
xptr1 vss vdd ptr1_driven ptr1 BUFx2_ASAP7_75t_L
sptr0 ptr0_bridge ptr0_passed connect vss bridge_switch
rptr0 ptr0_passed ptr0_driven {4k*rscale}
xptr0 vss vdd ptr0_driven ptr0 BUFx2_ASAP7_75t_L
sn4 n4_bridge n4_passed connect vss bridge_switch
rn4 n4_passed n4_driven {4k*rscale}
xn4 vss vdd n4_driven n4 BUFx2_ASAP7_75t_L
sn3 n3_bridge n3_passed connect vss bridge_switch
rn3 n3_passed n3_driven {4k*rscale}
xn3 vss vdd n3_driven n3 BUFx2_ASAP7_75t_L
sn2 n2_bridge n2_passed connect vss bridge_switch
rn2 n2_passed n2_driven {4k*rscale}
xn2 vss vdd n2_driven n2 BUFx2_ASAP7_75t_L
sn1 n1_bridge n1_passed connect vss bridge_switch
rn1 n1_passed n1_driven {4k*rscale}
xn1 vss vdd n1_driven n1 BUFx2_ASAP7_75t_L
sn0 n0_bridge n0_passed connect vss bridge_switch
rn0 n0_passed n0_driven {4k*rscale}
xn0 vss vdd n0_driven n0 BUFx2_ASAP7_75t_L
sseg14 seg14_bridge seg14_passed connect vss bridge_switch
rseg14 seg14_passed seg14_driven {4k*rscale}
xseg14 vss vdd seg14_driven seg14 BUFx2_ASAP7_75t_L
sseg13 seg13_bridge seg13_passed connect vss bridge_switch
rseg13 seg13_passed seg13_driven {4k*rscale}
xseg13 vss vdd seg13_driven seg13 BUFx2_ASAP7_75t_L
sseg12 seg12_bridge seg12_passed connect vss bridge_switch
rseg12 seg12_passed seg12_driven {4k*rscale}
xseg12 vss vdd seg12_driven seg12 BUFx2_ASAP7_75t_L
sseg11 seg11_bridge seg11_passed connect vss bridge_switch
rseg11 seg11_passed seg11_driven {4k*rscale}
xseg11 vss vdd seg11_driven seg11 BUFx2_ASAP7_75t_L
sseg10 seg10_bridge seg10_passed connect vss bridge_switch
rseg10 seg10_passed seg10_driven {4k*rscale}
xseg10 vss vdd seg10_driven seg10 BUFx2_ASAP7_75t_L
sseg9 seg9_bridge seg9_passed connect vss bridge_switch
rseg9 seg9_passed seg9_driven {4k*rscale}
xseg9 vss vdd seg9_driven seg9 BUFx2_ASAP7_75t_L
sseg8 seg8_bridge seg8_passed connect vss bridge_switch
rseg8 seg8_passed seg8_driven {4k*rscale}
xseg8 vss vdd seg8_driven seg8 BUFx2_ASAP7_75t_L
sseg7 seg7_bridge seg7_passed connect vss bridge_switch
rseg7 seg7_passed seg7_driven {4k*rscale}
xseg7 vss vdd seg7_driven seg7 BUFx2_ASAP7_75t_L
sseg6 seg6_bridge seg6_passed connect vss bridge_switch
rseg6 seg6_passed seg6_driven {4k*rscale}
xseg6 vss vdd seg6_driven seg6 BUFx2_ASAP7_75t_L
sseg5 seg5_bridge seg5_passed connect vss bridge_switch
rseg5 seg5_passed seg5_driven {4k*rscale}
xseg5 vss vdd seg5_driven seg5 BUFx2_ASAP7_75t_L
sseg4 seg4_bridge seg4_passed connect vss bridge_switch
rseg4 seg4_passed seg4_driven {4k*rscale}
xseg4 vss vdd seg4_driven seg4 BUFx2_ASAP7_75t_L
sseg3 seg3_bridge seg3_passed connect vss bridge_switch
rseg3 seg3_passed seg3_driven {4k*rscale}
xseg3 vss vdd seg3_driven seg3 BUFx2_ASAP7_75t_L
sseg2 seg2_bridge seg2_passed connect vss bridge_switch
rseg2 seg2_passed seg2_driven {4k*rscale}
xseg2 vss vdd seg2_driven seg2 BUFx2_ASAP7_75t_L
sseg1 seg1_bridge seg1_passed connect vss bridge_switch
rseg1 seg1_passed seg1_driven {4k*rscale}
xseg1 vss vdd seg1_driven seg1 BUFx2_ASAP7_75t_L
sseg0 seg0_bridge seg0_passed connect vss bridge_switch
rseg0 seg0_passed seg0_driven {4k*rscale}
xseg0 vss vdd seg0_driven seg0 BUFx2_ASAP7_75t_L
sicp5 icp5_bridge icp5_passed connect vss bridge_switch
ricp5 icp5_passed icp5_driven {4k*rscale}
xicp5 vss vdd icp5_driven icp5 BUFx2_ASAP7_75t_L
sicp4 icp4_bridge icp4_passed connect vss bridge_switch
ricp4 icp4_passed icp4_driven {4k*rscale}
xicp4 vss vdd icp4_driven icp4 BUFx2_ASAP7_75t_L
sicp3 icp3_bridge icp3_passed connect vss bridge_switch
ricp3 icp3_passed icp3_driven {4k*rscale}
xicp3 vss vdd icp3_driven icp3 BUFx2_ASAP7_75t_L
sicp2 icp2_bridge icp2_passed connect vss bridge_switch
ricp2 icp2_passed icp2_driven {4k*rscale}
xicp2 vss vdd icp2_driven icp2 BUFx2_ASAP7_75t_L
sicp1 icp1_bridge icp1_passed connect vss bridge_switch
ricp1 icp1_passed icp1_driven {4k*rscale}
xicp1 vss vdd icp1_driven icp1 BUFx2_ASAP7_75t_L
sicp0 icp0_bridge icp0_passed connect vss bridge_switch
ricp0 icp0_passed icp0_driven {4k*rscale}
xicp0 vss vdd icp0_driven icp0 BUFx2_ASAP7_75t_L

* rounding and wire loads
cptr4 ptr4_driven vss {1f*cscale+0.15f*wire}
cptr3 ptr3_driven vss {1f*cscale+0.15f*wire}
cptr2 ptr2_driven vss {1f*cscale+0.15f*wire}
cptr1 ptr1_driven vss {1f*cscale+0.15f*wire}
cptr0 ptr0_driven vss {1f*cscale+0.15f*wire}
cn4 n4_driven vss {1f*cscale+0.15f*wire}
cn3 n3_driven vss {1f*cscale+0.15f*wire}
cn2 n2_driven vss {1f*cscale+0.15f*wire}
cn1 n1_driven vss {1f*cscale+0.15f*wire}
cn0 n0_driven vss {1f*cscale+0.15f*wire}
cseg14 seg14_driven vss {1f*cscale+0.15f*wire}
cseg13 seg13_driven vss {1f*cscale+0.15f*wire}
cseg12 seg12_driven vss {1f*cscale+0.15f*wire}
cseg11 seg11_driven vss {1f*cscale+0.15f*wire}
cseg10 seg10_driven vss {1f*cscale+0.15f*wire}
cseg9 seg9_driven vss {1f*cscale+0.15f*wire}
cseg8 seg8_driven vss {1f*cscale+0.15f*wire}
cseg7 seg7_driven vss {1f*cscale+0.15f*wire}
cseg6 seg6_driven vss {1f*cscale+0.15f*wire}
cseg5 seg5_driven vss {1f*cscale+0.15f*wire}
cseg4 seg4_driven vss {1f*cscale+0.15f*wire}
cseg3 seg3_driven vss {1f*cscale+0.15f*wire}
cseg2 seg2_driven vss {1f*cscale+0.15f*wire}
cseg1 seg1_driven vss {1f*cscale+0.15f*wire}
cseg0 seg0_driven vss {1f*cscale+0.15f*wire}
cicp5 icp5_driven vss {1f*cscale+0.15f*wire}
cicp4 icp4_driven vss {1f*cscale+0.15f*wire}
cicp3 icp3_driven vss {1f*cscale+0.15f*wire}
cicp2 icp2_driven vss {1f*cscale+0.15f*wire}
cicp1 icp1_driven vss {1f*cscale+0.15f*wire}
cicp0 icp0_driven vss {1f*cscale+0.15f*wire}
.ends ctrl
