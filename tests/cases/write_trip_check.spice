* storage halves written for a long word-line pulse with the bit line just below and just above the trip level
.param tedge=50p twl=0.2n tpulse=5n tstop=6n
.csparam supply={vdd}
.csparam tstop={tstop}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VWL wl 0 PWL(0 0 {twl} 0 {twl+tedge} {vdd} {twl+tedge+tpulse} {vdd} {twl+2*tedge+tpulse} 0)
VHIGH high 0 {vdd}
VBELOW below 0 {trip-margin}
VABOVE above 0 {trip+margin}

* WRITE 0 OVER 1
XZB below high wl zbq zbqb vdd vgnd vss tincup_store
XZA above high wl zaq zaqb vdd vgnd vss tincup_store
.ic v(zbq)={vdd} v(zbqb)=0 v(zaq)={vdd} v(zaqb)=0

* WRITE 1 OVER 0
XOB high below wl obq obqb vdd vgnd vss tincup_store
XOA high above wl oaq oaqb vdd vgnd vss tincup_store
.ic v(obq)=0 v(obqb)={vdd} v(oaq)=0 v(oaqb)={vdd}

.control
set num_threads=1
tran 5p $&tstop
meas tran zero_below find v(zbq) at=$&tstop
meas tran zero_above find v(zaq) at=$&tstop
meas tran one_below find v(obq) at=$&tstop
meas tran one_above find v(oaq) at=$&tstop
.endc
