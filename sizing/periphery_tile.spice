* TILE AND STORED VALUES
* Every bit line is held at vdd and both word lines are low. The cells have their own supply
* vcell, so a bench reads their charge apart from the periphery's.
XTILE bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl sl0 sl1 sl2 sl3 sl4 sl5 slb0 slb1 slb2 slb3 slb4 slb5 wl wl ml0 ml1 vgnd0 vgnd1 vcell vss tincup_tile

.ic v(xtile.xw0b0_d1)={d1_w0b0*vdd} v(xtile.xw0b0_d1b)={(1-d1_w0b0)*vdd} v(xtile.xw0b0_d2)={d2_w0b0*vdd} v(xtile.xw0b0_d2b)={(1-d2_w0b0)*vdd}
.ic v(xtile.xw0b1_d1)={d1_w0b1*vdd} v(xtile.xw0b1_d1b)={(1-d1_w0b1)*vdd} v(xtile.xw0b1_d2)={d2_w0b1*vdd} v(xtile.xw0b1_d2b)={(1-d2_w0b1)*vdd}
.ic v(xtile.xw0b2_d1)={d1_w0b2*vdd} v(xtile.xw0b2_d1b)={(1-d1_w0b2)*vdd} v(xtile.xw0b2_d2)={d2_w0b2*vdd} v(xtile.xw0b2_d2b)={(1-d2_w0b2)*vdd}
.ic v(xtile.xw0b3_d1)={d1_w0b3*vdd} v(xtile.xw0b3_d1b)={(1-d1_w0b3)*vdd} v(xtile.xw0b3_d2)={d2_w0b3*vdd} v(xtile.xw0b3_d2b)={(1-d2_w0b3)*vdd}
.ic v(xtile.xw0b4_d1)={d1_w0b4*vdd} v(xtile.xw0b4_d1b)={(1-d1_w0b4)*vdd} v(xtile.xw0b4_d2)={d2_w0b4*vdd} v(xtile.xw0b4_d2b)={(1-d2_w0b4)*vdd}
.ic v(xtile.xw0b5_d1)={d1_w0b5*vdd} v(xtile.xw0b5_d1b)={(1-d1_w0b5)*vdd} v(xtile.xw0b5_d2)={d2_w0b5*vdd} v(xtile.xw0b5_d2b)={(1-d2_w0b5)*vdd}
.ic v(xtile.xw1b0_d1)={d1_w1b0*vdd} v(xtile.xw1b0_d1b)={(1-d1_w1b0)*vdd} v(xtile.xw1b0_d2)={d2_w1b0*vdd} v(xtile.xw1b0_d2b)={(1-d2_w1b0)*vdd}
.ic v(xtile.xw1b1_d1)={d1_w1b1*vdd} v(xtile.xw1b1_d1b)={(1-d1_w1b1)*vdd} v(xtile.xw1b1_d2)={d2_w1b1*vdd} v(xtile.xw1b1_d2b)={(1-d2_w1b1)*vdd}
.ic v(xtile.xw1b2_d1)={d1_w1b2*vdd} v(xtile.xw1b2_d1b)={(1-d1_w1b2)*vdd} v(xtile.xw1b2_d2)={d2_w1b2*vdd} v(xtile.xw1b2_d2b)={(1-d2_w1b2)*vdd}
.ic v(xtile.xw1b3_d1)={d1_w1b3*vdd} v(xtile.xw1b3_d1b)={(1-d1_w1b3)*vdd} v(xtile.xw1b3_d2)={d2_w1b3*vdd} v(xtile.xw1b3_d2b)={(1-d2_w1b3)*vdd}
.ic v(xtile.xw1b4_d1)={d1_w1b4*vdd} v(xtile.xw1b4_d1b)={(1-d1_w1b4)*vdd} v(xtile.xw1b4_d2)={d2_w1b4*vdd} v(xtile.xw1b4_d2b)={(1-d2_w1b4)*vdd}
.ic v(xtile.xw1b5_d1)={d1_w1b5*vdd} v(xtile.xw1b5_d1b)={(1-d1_w1b5)*vdd} v(xtile.xw1b5_d2)={d2_w1b5*vdd} v(xtile.xw1b5_d2b)={(1-d2_w1b5)*vdd}
