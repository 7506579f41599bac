* one bit written from its ideal bit-line drivers, waveforms to a file
.param twl=0.5n tedge=50p tstop=3n

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VML ml 0 {vdd}
VSL sl 0 0
VSLB slb 0 0
VBL1 bl1 0 0
VBL1B bl1b 0 {vdd}
VBL2 bl2 0 {vdd}
VBL2B bl2b 0 0
VWL wl 0 PWL(0 0 {twl} 0 {twl+tedge} {vdd})

X1 bl1 bl1b bl2 bl2b wl sl slb ml vdd vgnd vss tincup_bit
.ic v(x1.d1)={vdd} v(x1.d1b)=0 v(x1.d2)=0 v(x1.d2b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 1p
wrdata waves.txt v(wl) v(x1.d1) v(x1.d1b) v(x1.d2) v(x1.d2b)
.endc
