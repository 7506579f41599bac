* HALF INVERTER WITH ACCESS DEVICE
.subckt halfinv in out bl wl vdd vgnd vss
XPU out in vdd vdd sg13_lv_pmos w={wpu} l={lpu} ng=1 m=1
XPD out in vgnd vss sg13_lv_nmos w={wpd} l={lpd} ng=1 m=1
XAX bl wl out vss sg13_lv_nmos w={wax} l={lax} ng=1 m=1
.ends

* 6T STORAGE HALF
.subckt store q qb bl blb wl vdd vgnd vss
XT qb q bl wl vdd vgnd vss halfinv
XC q qb blb wl vdd vgnd vss halfinv
.ends

* 4T COMPARE STACK
.subckt compare ml d1 d2 sl slb vgnd vss
XDA ml d1 na vss sg13_lv_nmos w={wcd} l={lcmp} ng=1 m=1
XSA na slb vgnd vss sg13_lv_nmos w={wcs} l={lcmp} ng=1 m=1
XDB ml d2 nb vss sg13_lv_nmos w={wcd} l={lcmp} ng=1 m=1
XSB nb sl vgnd vss sg13_lv_nmos w={wcs} l={lcmp} ng=1 m=1
.ends

* 16T BIT
.subckt bit ml sl slb bl1 bl1b bl2 bl2b wl vdd vgnd vss
XS1 d1 d1b bl1 bl1b wl vdd vgnd vss store
XS2 d2 d2b bl2 bl2b wl vdd vgnd vss store
XK ml d1 d2 sl slb vgnd vss compare
.ends

* BUTTERFLY PAIR
* Both curves are traced in axes turned by 45 degrees (Seevinck). The sweep
* node sv carries X - Y, and each half inverter closes its loop through an
* E source, which is stable because the inverter gain is negative.
.subckt butterfly sv wl bl vdd vgnd vss
XA xa ya bl wl vdd vgnd vss halfinv
EXA xa 0 VOL='v(ya) + v(sv)'
XB yb xb bl wl vdd vgnd vss halfinv
EYB yb 0 VOL='v(xb) - v(sv)'
BSIDE side 0 V='(v(xa) + v(ya) - v(xb) - v(yb))/2'
.ends

* STORAGE HALF STORING 1
.subckt tripcell bl blb wl vdd vgnd vss
XS q qb bl blb wl vdd vgnd vss store
.nodeset v(q)={vdd} v(qb)=0
.ends
