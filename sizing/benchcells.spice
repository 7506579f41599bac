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
* A point counts only while every loop node lies within the supply. Past a stable
* point the loop drives an inverter input beyond the rail and the curves part
* again, which would read as a lobe that the cell does not have.
BINSIDE inside 0 V='(v(xa) >= v(vss) - 1m && v(xa) <= v(vdd) + 1m && v(ya) >= v(vss) - 1m && v(ya) <= v(vdd) + 1m && v(xb) >= v(vss) - 1m && v(xb) <= v(vdd) + 1m && v(yb) >= v(vss) - 1m && v(yb) <= v(vdd) + 1m) ? 1 : 0'
BCOUNTED counted 0 V='v(side)*v(inside)'
.ends

* STORAGE HALF STORING 1
.subckt tripcell bl blb wl vdd vgnd vss
XS bl blb wl q qb vdd vgnd vss tincup_store
.nodeset v(q)={vdd} v(qb)=0
.ends
