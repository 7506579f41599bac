sizing known capacitance
.param vdd=1.2 d1=1 d2=0

* Each bit is a linear 3 fF on ML and 1.5 fF on SL. The storage nodes only
* carry the .ic levels of the bench.
.subckt tincup_bit bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss
CML ml vss 3f
CSL sl vss 1.5f
CD1 d1 vss 1f
CD1B d1b vss 1f
CD2 d2 vss 1f
CD2B d2b vss 1f
RD1 d1 vss 1t
RD1B d1b vss 1t
RD2 d2 vss 1t
RD2B d2b vss 1t
.ends

.include ../../sizing/segment6_cap.spice
.end
