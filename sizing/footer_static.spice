.csparam supply={vdd}
.csparam vtest={vtest}
.csparam faulty={faulty}
.csparam d1_w0b0={d1_w0b0}
.csparam d2_w0b0={d2_w0b0}
.csparam d1_w0b1={d1_w0b1}
.csparam d2_w0b1={d2_w0b1}
.csparam d1_w0b2={d1_w0b2}
.csparam d2_w0b2={d2_w0b2}
.csparam d1_w0b3={d1_w0b3}
.csparam d2_w0b3={d2_w0b3}
.csparam d1_w0b4={d1_w0b4}
.csparam d2_w0b4={d2_w0b4}
.csparam d1_w0b5={d1_w0b5}
.csparam d2_w0b5={d2_w0b5}
.csparam d1_w1b0={d1_w1b0}
.csparam d2_w1b0={d2_w1b0}
.csparam d1_w1b1={d1_w1b1}
.csparam d2_w1b1={d2_w1b1}
.csparam d1_w1b2={d1_w1b2}
.csparam d2_w1b2={d2_w1b2}
.csparam d1_w1b3={d1_w1b3}
.csparam d2_w1b3={d2_w1b3}
.csparam d1_w1b4={d1_w1b4}
.csparam d2_w1b4={d2_w1b4}
.csparam d1_w1b5={d1_w1b5}
.csparam d2_w1b5={d2_w1b5}

* SUPPLIES AND STANDBY BIAS
* Both words hold the same values, each with its own precharge cell and footer. The match lines
* are held by their precharge devices, the search lines are low and the bit lines at VDD.
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
VBL bl 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VPREB preb 0 0
XPC0 ml0 preb miss0 vdd vss tincup_precharge
XPC1 ml1 preb miss1 vdd vss tincup_precharge
VSL0 sl0 0 0
VSLB0 slb0 0 0
VSL1 sl1 0 0
VSLB1 slb1 0 0
VSL2 sl2 0 0
VSLB2 slb2 0 0
VSL3 sl3 0 0
VSLB3 slb3 0 0
VSL4 sl4 0 0
VSLB4 slb4 0 0
VSL5 sl5 0 0
VSLB5 slb5 0 0

* FOOTERS
* The footer's own current to VSS is read in VFOOT0. RTIE straps VGND to VSS for the ungated
* segment and RFIX holds word 0's VGND at a level for the butterflies. Both start open.
VACT act 0 {vdd}
VRET ret 0 {vdd}
XF0 vgnd0 act ret vdd foot0 tincup_footer
VFOOT0 foot0 0 0
XF1 vgnd1 act ret vdd vss tincup_footer
RTIE0 vgnd0 vss 1e15
RTIE1 vgnd1 vss 1e15
RFIX0 vgnd0 fix0 1e15
VFIX0 fix0 0 0

* ON-RESISTANCE
* A third footer in active mode carries the current of 50 mV across it.
VON on 0 {vdd}
VTEST test 0 {vtest}
XFT test on on vdd vss tincup_footer

* BUTTERFLY SWEEP
VHG0 hg0 0 {hold_gain}
VHG1 hg1 0 {hold_gain}
VSEL sel 0 0
VS s 0 0
BSV sv 0 V='v(s)*(v(vdd) - v(vgnd0))'

* HOLDING ELEMENTS
* Each pushes a storage half back only when its nodes come within 0.1 V of the flipped state,
* so it carries no current in the intended state. Word 0's are switched off by hg0 for the
* butterfly sweep.
BHOLD1_w0b0 xtile.xw0b0_d1b xtile.xw0b0_d1 I=v(hg0)*(2*d1_w0b0-1)*max(0, (2*d1_w0b0-1)*(v(xtile.xw0b0_d1b)-v(xtile.xw0b0_d1))+0.1)
BHOLD2_w0b0 xtile.xw0b0_d2b xtile.xw0b0_d2 I=v(hg0)*(2*d2_w0b0-1)*max(0, (2*d2_w0b0-1)*(v(xtile.xw0b0_d2b)-v(xtile.xw0b0_d2))+0.1)
BHOLD1_w0b1 xtile.xw0b1_d1b xtile.xw0b1_d1 I=v(hg0)*(2*d1_w0b1-1)*max(0, (2*d1_w0b1-1)*(v(xtile.xw0b1_d1b)-v(xtile.xw0b1_d1))+0.1)
BHOLD2_w0b1 xtile.xw0b1_d2b xtile.xw0b1_d2 I=v(hg0)*(2*d2_w0b1-1)*max(0, (2*d2_w0b1-1)*(v(xtile.xw0b1_d2b)-v(xtile.xw0b1_d2))+0.1)
BHOLD1_w0b2 xtile.xw0b2_d1b xtile.xw0b2_d1 I=v(hg0)*(2*d1_w0b2-1)*max(0, (2*d1_w0b2-1)*(v(xtile.xw0b2_d1b)-v(xtile.xw0b2_d1))+0.1)
BHOLD2_w0b2 xtile.xw0b2_d2b xtile.xw0b2_d2 I=v(hg0)*(2*d2_w0b2-1)*max(0, (2*d2_w0b2-1)*(v(xtile.xw0b2_d2b)-v(xtile.xw0b2_d2))+0.1)
BHOLD1_w0b3 xtile.xw0b3_d1b xtile.xw0b3_d1 I=v(hg0)*(2*d1_w0b3-1)*max(0, (2*d1_w0b3-1)*(v(xtile.xw0b3_d1b)-v(xtile.xw0b3_d1))+0.1)
BHOLD2_w0b3 xtile.xw0b3_d2b xtile.xw0b3_d2 I=v(hg0)*(2*d2_w0b3-1)*max(0, (2*d2_w0b3-1)*(v(xtile.xw0b3_d2b)-v(xtile.xw0b3_d2))+0.1)
BHOLD1_w0b4 xtile.xw0b4_d1b xtile.xw0b4_d1 I=v(hg0)*(2*d1_w0b4-1)*max(0, (2*d1_w0b4-1)*(v(xtile.xw0b4_d1b)-v(xtile.xw0b4_d1))+0.1)
BHOLD2_w0b4 xtile.xw0b4_d2b xtile.xw0b4_d2 I=v(hg0)*(2*d2_w0b4-1)*max(0, (2*d2_w0b4-1)*(v(xtile.xw0b4_d2b)-v(xtile.xw0b4_d2))+0.1)
BHOLD1_w0b5 xtile.xw0b5_d1b xtile.xw0b5_d1 I=v(hg0)*(2*d1_w0b5-1)*max(0, (2*d1_w0b5-1)*(v(xtile.xw0b5_d1b)-v(xtile.xw0b5_d1))+0.1)
BHOLD2_w0b5 xtile.xw0b5_d2b xtile.xw0b5_d2 I=v(hg0)*(2*d2_w0b5-1)*max(0, (2*d2_w0b5-1)*(v(xtile.xw0b5_d2b)-v(xtile.xw0b5_d2))+0.1)
BHOLD1_w1b0 xtile.xw1b0_d1b xtile.xw1b0_d1 I=v(hg1)*(2*d1_w1b0-1)*max(0, (2*d1_w1b0-1)*(v(xtile.xw1b0_d1b)-v(xtile.xw1b0_d1))+0.1)
BHOLD2_w1b0 xtile.xw1b0_d2b xtile.xw1b0_d2 I=v(hg1)*(2*d2_w1b0-1)*max(0, (2*d2_w1b0-1)*(v(xtile.xw1b0_d2b)-v(xtile.xw1b0_d2))+0.1)
BHOLD1_w1b1 xtile.xw1b1_d1b xtile.xw1b1_d1 I=v(hg1)*(2*d1_w1b1-1)*max(0, (2*d1_w1b1-1)*(v(xtile.xw1b1_d1b)-v(xtile.xw1b1_d1))+0.1)
BHOLD2_w1b1 xtile.xw1b1_d2b xtile.xw1b1_d2 I=v(hg1)*(2*d2_w1b1-1)*max(0, (2*d2_w1b1-1)*(v(xtile.xw1b1_d2b)-v(xtile.xw1b1_d2))+0.1)
BHOLD1_w1b2 xtile.xw1b2_d1b xtile.xw1b2_d1 I=v(hg1)*(2*d1_w1b2-1)*max(0, (2*d1_w1b2-1)*(v(xtile.xw1b2_d1b)-v(xtile.xw1b2_d1))+0.1)
BHOLD2_w1b2 xtile.xw1b2_d2b xtile.xw1b2_d2 I=v(hg1)*(2*d2_w1b2-1)*max(0, (2*d2_w1b2-1)*(v(xtile.xw1b2_d2b)-v(xtile.xw1b2_d2))+0.1)
BHOLD1_w1b3 xtile.xw1b3_d1b xtile.xw1b3_d1 I=v(hg1)*(2*d1_w1b3-1)*max(0, (2*d1_w1b3-1)*(v(xtile.xw1b3_d1b)-v(xtile.xw1b3_d1))+0.1)
BHOLD2_w1b3 xtile.xw1b3_d2b xtile.xw1b3_d2 I=v(hg1)*(2*d2_w1b3-1)*max(0, (2*d2_w1b3-1)*(v(xtile.xw1b3_d2b)-v(xtile.xw1b3_d2))+0.1)
BHOLD1_w1b4 xtile.xw1b4_d1b xtile.xw1b4_d1 I=v(hg1)*(2*d1_w1b4-1)*max(0, (2*d1_w1b4-1)*(v(xtile.xw1b4_d1b)-v(xtile.xw1b4_d1))+0.1)
BHOLD2_w1b4 xtile.xw1b4_d2b xtile.xw1b4_d2 I=v(hg1)*(2*d2_w1b4-1)*max(0, (2*d2_w1b4-1)*(v(xtile.xw1b4_d2b)-v(xtile.xw1b4_d2))+0.1)
BHOLD1_w1b5 xtile.xw1b5_d1b xtile.xw1b5_d1 I=v(hg1)*(2*d1_w1b5-1)*max(0, (2*d1_w1b5-1)*(v(xtile.xw1b5_d1b)-v(xtile.xw1b5_d1))+0.1)
BHOLD2_w1b5 xtile.xw1b5_d2b xtile.xw1b5_d2 I=v(hg1)*(2*d2_w1b5-1)*max(0, (2*d2_w1b5-1)*(v(xtile.xw1b5_d2b)-v(xtile.xw1b5_d2))+0.1)

* CUT LOOPS OF WORD 0
* Each half of word 0 has its inverter gates on nets of their own. With sel low an E source
* closes the loop exactly, and with sel high it traces the butterfly in axes turned by 45
* degrees (Seevinck), as the sizing butterfly does, with sv carrying X - Y. A point counts
* only while the four loop nodes lie within the supply, as in the sizing butterfly.
EA1_b0 xtile.xw0b0_g1 0 VOL='v(sel)*(v(xtile.xw0b0_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b0_d1)'
EB1_b0 xtile.xw0b0_g1b 0 VOL='v(sel)*(v(xtile.xw0b0_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b0_d1b)'
BSIDE1_b0 side1_b0 0 V='(v(xtile.xw0b0_g1) + v(xtile.xw0b0_d1b) - v(xtile.xw0b0_d1) - v(xtile.xw0b0_g1b))/2'
BCOUNTED1_b0 counted1_b0 0 V='(v(xtile.xw0b0_g1) >= v(vss) - 1m && v(xtile.xw0b0_g1) <= v(vdd) + 1m && v(xtile.xw0b0_d1b) >= v(vss) - 1m && v(xtile.xw0b0_d1b) <= v(vdd) + 1m && v(xtile.xw0b0_d1) >= v(vss) - 1m && v(xtile.xw0b0_d1) <= v(vdd) + 1m && v(xtile.xw0b0_g1b) >= v(vss) - 1m && v(xtile.xw0b0_g1b) <= v(vdd) + 1m) ? v(side1_b0) : 0'
EA2_b0 xtile.xw0b0_g2 0 VOL='v(sel)*(v(xtile.xw0b0_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b0_d2)'
EB2_b0 xtile.xw0b0_g2b 0 VOL='v(sel)*(v(xtile.xw0b0_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b0_d2b)'
BSIDE2_b0 side2_b0 0 V='(v(xtile.xw0b0_g2) + v(xtile.xw0b0_d2b) - v(xtile.xw0b0_d2) - v(xtile.xw0b0_g2b))/2'
BCOUNTED2_b0 counted2_b0 0 V='(v(xtile.xw0b0_g2) >= v(vss) - 1m && v(xtile.xw0b0_g2) <= v(vdd) + 1m && v(xtile.xw0b0_d2b) >= v(vss) - 1m && v(xtile.xw0b0_d2b) <= v(vdd) + 1m && v(xtile.xw0b0_d2) >= v(vss) - 1m && v(xtile.xw0b0_d2) <= v(vdd) + 1m && v(xtile.xw0b0_g2b) >= v(vss) - 1m && v(xtile.xw0b0_g2b) <= v(vdd) + 1m) ? v(side2_b0) : 0'
EA1_b1 xtile.xw0b1_g1 0 VOL='v(sel)*(v(xtile.xw0b1_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b1_d1)'
EB1_b1 xtile.xw0b1_g1b 0 VOL='v(sel)*(v(xtile.xw0b1_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b1_d1b)'
BSIDE1_b1 side1_b1 0 V='(v(xtile.xw0b1_g1) + v(xtile.xw0b1_d1b) - v(xtile.xw0b1_d1) - v(xtile.xw0b1_g1b))/2'
BCOUNTED1_b1 counted1_b1 0 V='(v(xtile.xw0b1_g1) >= v(vss) - 1m && v(xtile.xw0b1_g1) <= v(vdd) + 1m && v(xtile.xw0b1_d1b) >= v(vss) - 1m && v(xtile.xw0b1_d1b) <= v(vdd) + 1m && v(xtile.xw0b1_d1) >= v(vss) - 1m && v(xtile.xw0b1_d1) <= v(vdd) + 1m && v(xtile.xw0b1_g1b) >= v(vss) - 1m && v(xtile.xw0b1_g1b) <= v(vdd) + 1m) ? v(side1_b1) : 0'
EA2_b1 xtile.xw0b1_g2 0 VOL='v(sel)*(v(xtile.xw0b1_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b1_d2)'
EB2_b1 xtile.xw0b1_g2b 0 VOL='v(sel)*(v(xtile.xw0b1_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b1_d2b)'
BSIDE2_b1 side2_b1 0 V='(v(xtile.xw0b1_g2) + v(xtile.xw0b1_d2b) - v(xtile.xw0b1_d2) - v(xtile.xw0b1_g2b))/2'
BCOUNTED2_b1 counted2_b1 0 V='(v(xtile.xw0b1_g2) >= v(vss) - 1m && v(xtile.xw0b1_g2) <= v(vdd) + 1m && v(xtile.xw0b1_d2b) >= v(vss) - 1m && v(xtile.xw0b1_d2b) <= v(vdd) + 1m && v(xtile.xw0b1_d2) >= v(vss) - 1m && v(xtile.xw0b1_d2) <= v(vdd) + 1m && v(xtile.xw0b1_g2b) >= v(vss) - 1m && v(xtile.xw0b1_g2b) <= v(vdd) + 1m) ? v(side2_b1) : 0'
EA1_b2 xtile.xw0b2_g1 0 VOL='v(sel)*(v(xtile.xw0b2_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b2_d1)'
EB1_b2 xtile.xw0b2_g1b 0 VOL='v(sel)*(v(xtile.xw0b2_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b2_d1b)'
BSIDE1_b2 side1_b2 0 V='(v(xtile.xw0b2_g1) + v(xtile.xw0b2_d1b) - v(xtile.xw0b2_d1) - v(xtile.xw0b2_g1b))/2'
BCOUNTED1_b2 counted1_b2 0 V='(v(xtile.xw0b2_g1) >= v(vss) - 1m && v(xtile.xw0b2_g1) <= v(vdd) + 1m && v(xtile.xw0b2_d1b) >= v(vss) - 1m && v(xtile.xw0b2_d1b) <= v(vdd) + 1m && v(xtile.xw0b2_d1) >= v(vss) - 1m && v(xtile.xw0b2_d1) <= v(vdd) + 1m && v(xtile.xw0b2_g1b) >= v(vss) - 1m && v(xtile.xw0b2_g1b) <= v(vdd) + 1m) ? v(side1_b2) : 0'
EA2_b2 xtile.xw0b2_g2 0 VOL='v(sel)*(v(xtile.xw0b2_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b2_d2)'
EB2_b2 xtile.xw0b2_g2b 0 VOL='v(sel)*(v(xtile.xw0b2_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b2_d2b)'
BSIDE2_b2 side2_b2 0 V='(v(xtile.xw0b2_g2) + v(xtile.xw0b2_d2b) - v(xtile.xw0b2_d2) - v(xtile.xw0b2_g2b))/2'
BCOUNTED2_b2 counted2_b2 0 V='(v(xtile.xw0b2_g2) >= v(vss) - 1m && v(xtile.xw0b2_g2) <= v(vdd) + 1m && v(xtile.xw0b2_d2b) >= v(vss) - 1m && v(xtile.xw0b2_d2b) <= v(vdd) + 1m && v(xtile.xw0b2_d2) >= v(vss) - 1m && v(xtile.xw0b2_d2) <= v(vdd) + 1m && v(xtile.xw0b2_g2b) >= v(vss) - 1m && v(xtile.xw0b2_g2b) <= v(vdd) + 1m) ? v(side2_b2) : 0'
EA1_b3 xtile.xw0b3_g1 0 VOL='v(sel)*(v(xtile.xw0b3_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b3_d1)'
EB1_b3 xtile.xw0b3_g1b 0 VOL='v(sel)*(v(xtile.xw0b3_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b3_d1b)'
BSIDE1_b3 side1_b3 0 V='(v(xtile.xw0b3_g1) + v(xtile.xw0b3_d1b) - v(xtile.xw0b3_d1) - v(xtile.xw0b3_g1b))/2'
BCOUNTED1_b3 counted1_b3 0 V='(v(xtile.xw0b3_g1) >= v(vss) - 1m && v(xtile.xw0b3_g1) <= v(vdd) + 1m && v(xtile.xw0b3_d1b) >= v(vss) - 1m && v(xtile.xw0b3_d1b) <= v(vdd) + 1m && v(xtile.xw0b3_d1) >= v(vss) - 1m && v(xtile.xw0b3_d1) <= v(vdd) + 1m && v(xtile.xw0b3_g1b) >= v(vss) - 1m && v(xtile.xw0b3_g1b) <= v(vdd) + 1m) ? v(side1_b3) : 0'
EA2_b3 xtile.xw0b3_g2 0 VOL='v(sel)*(v(xtile.xw0b3_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b3_d2)'
EB2_b3 xtile.xw0b3_g2b 0 VOL='v(sel)*(v(xtile.xw0b3_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b3_d2b)'
BSIDE2_b3 side2_b3 0 V='(v(xtile.xw0b3_g2) + v(xtile.xw0b3_d2b) - v(xtile.xw0b3_d2) - v(xtile.xw0b3_g2b))/2'
BCOUNTED2_b3 counted2_b3 0 V='(v(xtile.xw0b3_g2) >= v(vss) - 1m && v(xtile.xw0b3_g2) <= v(vdd) + 1m && v(xtile.xw0b3_d2b) >= v(vss) - 1m && v(xtile.xw0b3_d2b) <= v(vdd) + 1m && v(xtile.xw0b3_d2) >= v(vss) - 1m && v(xtile.xw0b3_d2) <= v(vdd) + 1m && v(xtile.xw0b3_g2b) >= v(vss) - 1m && v(xtile.xw0b3_g2b) <= v(vdd) + 1m) ? v(side2_b3) : 0'
EA1_b4 xtile.xw0b4_g1 0 VOL='v(sel)*(v(xtile.xw0b4_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b4_d1)'
EB1_b4 xtile.xw0b4_g1b 0 VOL='v(sel)*(v(xtile.xw0b4_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b4_d1b)'
BSIDE1_b4 side1_b4 0 V='(v(xtile.xw0b4_g1) + v(xtile.xw0b4_d1b) - v(xtile.xw0b4_d1) - v(xtile.xw0b4_g1b))/2'
BCOUNTED1_b4 counted1_b4 0 V='(v(xtile.xw0b4_g1) >= v(vss) - 1m && v(xtile.xw0b4_g1) <= v(vdd) + 1m && v(xtile.xw0b4_d1b) >= v(vss) - 1m && v(xtile.xw0b4_d1b) <= v(vdd) + 1m && v(xtile.xw0b4_d1) >= v(vss) - 1m && v(xtile.xw0b4_d1) <= v(vdd) + 1m && v(xtile.xw0b4_g1b) >= v(vss) - 1m && v(xtile.xw0b4_g1b) <= v(vdd) + 1m) ? v(side1_b4) : 0'
EA2_b4 xtile.xw0b4_g2 0 VOL='v(sel)*(v(xtile.xw0b4_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b4_d2)'
EB2_b4 xtile.xw0b4_g2b 0 VOL='v(sel)*(v(xtile.xw0b4_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b4_d2b)'
BSIDE2_b4 side2_b4 0 V='(v(xtile.xw0b4_g2) + v(xtile.xw0b4_d2b) - v(xtile.xw0b4_d2) - v(xtile.xw0b4_g2b))/2'
BCOUNTED2_b4 counted2_b4 0 V='(v(xtile.xw0b4_g2) >= v(vss) - 1m && v(xtile.xw0b4_g2) <= v(vdd) + 1m && v(xtile.xw0b4_d2b) >= v(vss) - 1m && v(xtile.xw0b4_d2b) <= v(vdd) + 1m && v(xtile.xw0b4_d2) >= v(vss) - 1m && v(xtile.xw0b4_d2) <= v(vdd) + 1m && v(xtile.xw0b4_g2b) >= v(vss) - 1m && v(xtile.xw0b4_g2b) <= v(vdd) + 1m) ? v(side2_b4) : 0'
EA1_b5 xtile.xw0b5_g1 0 VOL='v(sel)*(v(xtile.xw0b5_d1b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b5_d1)'
EB1_b5 xtile.xw0b5_g1b 0 VOL='v(sel)*(v(xtile.xw0b5_d1) - v(sv)) + (1 - v(sel))*v(xtile.xw0b5_d1b)'
BSIDE1_b5 side1_b5 0 V='(v(xtile.xw0b5_g1) + v(xtile.xw0b5_d1b) - v(xtile.xw0b5_d1) - v(xtile.xw0b5_g1b))/2'
BCOUNTED1_b5 counted1_b5 0 V='(v(xtile.xw0b5_g1) >= v(vss) - 1m && v(xtile.xw0b5_g1) <= v(vdd) + 1m && v(xtile.xw0b5_d1b) >= v(vss) - 1m && v(xtile.xw0b5_d1b) <= v(vdd) + 1m && v(xtile.xw0b5_d1) >= v(vss) - 1m && v(xtile.xw0b5_d1) <= v(vdd) + 1m && v(xtile.xw0b5_g1b) >= v(vss) - 1m && v(xtile.xw0b5_g1b) <= v(vdd) + 1m) ? v(side1_b5) : 0'
EA2_b5 xtile.xw0b5_g2 0 VOL='v(sel)*(v(xtile.xw0b5_d2b) + v(sv)) + (1 - v(sel))*v(xtile.xw0b5_d2)'
EB2_b5 xtile.xw0b5_g2b 0 VOL='v(sel)*(v(xtile.xw0b5_d2) - v(sv)) + (1 - v(sel))*v(xtile.xw0b5_d2b)'
BSIDE2_b5 side2_b5 0 V='(v(xtile.xw0b5_g2) + v(xtile.xw0b5_d2b) - v(xtile.xw0b5_d2) - v(xtile.xw0b5_g2b))/2'
BCOUNTED2_b5 counted2_b5 0 V='(v(xtile.xw0b5_g2) >= v(vss) - 1m && v(xtile.xw0b5_g2) <= v(vdd) + 1m && v(xtile.xw0b5_d2b) >= v(vss) - 1m && v(xtile.xw0b5_d2b) <= v(vdd) + 1m && v(xtile.xw0b5_d2) >= v(vss) - 1m && v(xtile.xw0b5_d2) <= v(vdd) + 1m && v(xtile.xw0b5_g2b) >= v(vss) - 1m && v(xtile.xw0b5_g2b) <= v(vdd) + 1m) ? v(side2_b5) : 0'

* STARTING GUESS
* The operating points start from the stored values, which the holding elements then keep.
.nodeset v(xtile.xw0b0_d1)={d1_w0b0*vdd} v(xtile.xw0b0_d1b)={(1-d1_w0b0)*vdd} v(xtile.xw0b0_d2)={d2_w0b0*vdd} v(xtile.xw0b0_d2b)={(1-d2_w0b0)*vdd}
.nodeset v(xtile.xw0b1_d1)={d1_w0b1*vdd} v(xtile.xw0b1_d1b)={(1-d1_w0b1)*vdd} v(xtile.xw0b1_d2)={d2_w0b1*vdd} v(xtile.xw0b1_d2b)={(1-d2_w0b1)*vdd}
.nodeset v(xtile.xw0b2_d1)={d1_w0b2*vdd} v(xtile.xw0b2_d1b)={(1-d1_w0b2)*vdd} v(xtile.xw0b2_d2)={d2_w0b2*vdd} v(xtile.xw0b2_d2b)={(1-d2_w0b2)*vdd}
.nodeset v(xtile.xw0b3_d1)={d1_w0b3*vdd} v(xtile.xw0b3_d1b)={(1-d1_w0b3)*vdd} v(xtile.xw0b3_d2)={d2_w0b3*vdd} v(xtile.xw0b3_d2b)={(1-d2_w0b3)*vdd}
.nodeset v(xtile.xw0b4_d1)={d1_w0b4*vdd} v(xtile.xw0b4_d1b)={(1-d1_w0b4)*vdd} v(xtile.xw0b4_d2)={d2_w0b4*vdd} v(xtile.xw0b4_d2b)={(1-d2_w0b4)*vdd}
.nodeset v(xtile.xw0b5_d1)={d1_w0b5*vdd} v(xtile.xw0b5_d1b)={(1-d1_w0b5)*vdd} v(xtile.xw0b5_d2)={d2_w0b5*vdd} v(xtile.xw0b5_d2b)={(1-d2_w0b5)*vdd}
.nodeset v(xtile.xw1b0_d1)={d1_w1b0*vdd} v(xtile.xw1b0_d1b)={(1-d1_w1b0)*vdd} v(xtile.xw1b0_d2)={d2_w1b0*vdd} v(xtile.xw1b0_d2b)={(1-d2_w1b0)*vdd}
.nodeset v(xtile.xw1b1_d1)={d1_w1b1*vdd} v(xtile.xw1b1_d1b)={(1-d1_w1b1)*vdd} v(xtile.xw1b1_d2)={d2_w1b1*vdd} v(xtile.xw1b1_d2b)={(1-d2_w1b1)*vdd}
.nodeset v(xtile.xw1b2_d1)={d1_w1b2*vdd} v(xtile.xw1b2_d1b)={(1-d1_w1b2)*vdd} v(xtile.xw1b2_d2)={d2_w1b2*vdd} v(xtile.xw1b2_d2b)={(1-d2_w1b2)*vdd}
.nodeset v(xtile.xw1b3_d1)={d1_w1b3*vdd} v(xtile.xw1b3_d1b)={(1-d1_w1b3)*vdd} v(xtile.xw1b3_d2)={d2_w1b3*vdd} v(xtile.xw1b3_d2b)={(1-d2_w1b3)*vdd}
.nodeset v(xtile.xw1b4_d1)={d1_w1b4*vdd} v(xtile.xw1b4_d1b)={(1-d1_w1b4)*vdd} v(xtile.xw1b4_d2)={d2_w1b4*vdd} v(xtile.xw1b4_d2b)={(1-d2_w1b4)*vdd}
.nodeset v(xtile.xw1b5_d1)={d1_w1b5*vdd} v(xtile.xw1b5_d1b)={(1-d1_w1b5)*vdd} v(xtile.xw1b5_d2)={d2_w1b5*vdd} v(xtile.xw1b5_d2b)={(1-d2_w1b5)*vdd}

.control
set num_threads=1
option klu
let words = 2

* ACTIVE, RETENTION, CUT-OFF AND STRAPPED
* One operating point per mode, each with the holding elements in place.
let index = 0
let kept = 0
foreach mode active retention cutoff strapped
  if index = 1
    alter vact dc = 0
  end
  if index = 2
    alter vret dc = 0
  end
  if index = 3
    alter rtie0 = 1e-3
    alter rtie1 = 1e-3
  end
  op
  let power = supply*(-i(vdd) - i(vcell) - i(vbl)) - v(act)*i(vact) - v(ret)*i(vret)
  let total_na = power/supply*1e9
  let vgnd_mv = v(vgnd0)*1e3
  let vgnd1_mv = v(vgnd1)*1e3
  let footer_na = i(vfoot0)*1e9
  echo "footer.static.{$mode}.total_na = $&total_na"
  echo "footer.static.{$mode}.vgnd_mv = $&vgnd_mv"
  echo "footer.static.{$mode}.vgnd1_mv = $&vgnd1_mv"
  echo "footer.static.{$mode}.footer_na = $&footer_na"

  * STORAGE NODES AND HOLDING CURRENT
  * A node is lost when it stands more than 10% of its word's swing (VGND to VDD) from its
  * intended rail.
  let lost = 0
  let holding = 0
  foreach w 0 1
    let floor = v(vgnd{$w})
    let swing = supply - floor
    foreach b 0 1 2 3 4 5
      foreach h 1 2
        let high = d{$h}_w{$w}b{$b}
        let node = v(xtile.xw{$w}b{$b}_d{$h})
        let bar = v(xtile.xw{$w}b{$b}_d{$h}b)
        if high > 0.5
          let up = node
          let down = bar
        else
          let up = bar
          let down = node
        end
        if up < supply - 0.1*swing
          let lost = lost + 1
        end
        if down > floor + 0.1*swing
          let lost = lost + 1
        end
        let current = abs(@bhold{$h}_w{$w}b{$b}[i])
        if current > holding
          let holding = current
        end
      end
    end
  end
  let holding_pa = holding*1e12
  echo "footer.static.{$mode}.holding_pa = $&holding_pa"
  echo "footer.static.{$mode}.lost = $&lost"
  if index = 0
    let on_ohm = -vtest/i(vtest)
    echo "footer.static.on_ohm = $&on_ohm"
  end
  if index = 1
    let settled = v(vgnd0)
    alter vfix0 dc = $&settled
  end
  if index = 0
    let kept = lost
  end
  if index = 1
    if faulty < 0.5
      let kept = kept + lost
    end
  end
  if index = 3
    let kept = kept + lost
    echo "footer.lost_states = $&kept"
  end
  let index = index + 1
end

* RETENTION BUTTERFLIES
* Word 0's VGND is held at its settled retention level and its loops are opened. The halves
* share only nets held by sources, so each traces its own butterfly in the same sweep. Word 1
* keeps its holding elements.
alter rtie0 = 1e15
alter rtie1 = 1e15
alter rfix0 = 1e-3
alter vact dc = 0
alter vret dc = $&supply
alter vhg0 dc = 0
alter vsel dc = 1
dc vs -1 1 5m
let last = length(v(sv)) - 1
foreach b 0 1 2 3 4 5
  foreach h 1 2
    let side = v(side{$h}_b{$b})
    let counted = v(counted{$h}_b{$b})
    let hold_mv = 1e3*min(vecmax(counted), vecmax(-counted))
    let end_mv = 1e3*max(abs(side[0]), abs(side[last]))
    echo "footer.snm.b{$b}.h{$h}.hold_mv = $&hold_mv"
    echo "footer.snm.b{$b}.h{$h}.end_mv = $&end_mv"
  end
end
.endc
