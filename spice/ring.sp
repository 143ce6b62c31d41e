.subckt ring vbn seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vdd vss

* one pair of rails for the five stages
Xrails vbn vps vns vdd vss ring_rails

* stage k gives ph[k] and ph[k+5]; ph[i+1] lags ph[i] by a tenth of a period
Xstage0 ph9 ph4 ph0 ph5 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vps vns vdd vss ring_stage
Xstage1 ph5 ph0 ph6 ph1 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vps vns vdd vss ring_stage
Xstage2 ph1 ph6 ph2 ph7 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vps vns vdd vss ring_stage
Xstage3 ph7 ph2 ph8 ph3 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vps vns vdd vss ring_stage
Xstage4 ph3 ph8 ph4 ph9 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vps vns vdd vss ring_stage

* serializer clock buffers
Xbuffer0 vss vdd ph0 clock0 INVx2_ASAP7_75t_L
Cclock0 clock0 vss {1f*wire}
Xbuffer1 vss vdd ph1 clock1 INVx2_ASAP7_75t_L
Cclock1 clock1 vss {1f*wire}
Xbuffer2 vss vdd ph2 clock2 INVx2_ASAP7_75t_L
Cclock2 clock2 vss {1f*wire}
Xbuffer3 vss vdd ph3 clock3 INVx2_ASAP7_75t_L
Cclock3 clock3 vss {1f*wire}
Xbuffer4 vss vdd ph4 clock4 INVx2_ASAP7_75t_L
Cclock4 clock4 vss {1f*wire}
Xbuffer5 vss vdd ph5 clock5 INVx2_ASAP7_75t_L
Cclock5 clock5 vss {1f*wire}
Xbuffer6 vss vdd ph6 clock6 INVx2_ASAP7_75t_L
Cclock6 clock6 vss {1f*wire}
Xbuffer7 vss vdd ph7 clock7 INVx2_ASAP7_75t_L
Cclock7 clock7 vss {1f*wire}
Xbuffer8 vss vdd ph8 clock8 INVx2_ASAP7_75t_L
Cclock8 clock8 vss {1f*wire}
Xbuffer9 vss vdd ph9 clock9 INVx2_ASAP7_75t_L
Cclock9 clock9 vss {1f*wire}

* tap wiring
Cwire0 ph0 vss {0.15f*wire}
Cwire1 ph1 vss {0.15f*wire}
Cwire2 ph2 vss {0.15f*wire}
Cwire3 ph3 vss {0.15f*wire}
Cwire4 ph4 vss {0.15f*wire}
Cwire5 ph5 vss {0.15f*wire}
Cwire6 ph6 vss {0.15f*wire}
Cwire7 ph7 vss {0.15f*wire}
Cwire8 ph8 vss {0.15f*wire}
Cwire9 ph9 vss {0.15f*wire}
.ends ring
