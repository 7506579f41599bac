* one storage-half inverter with its access device, hold and read bias
.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWLOFF wloff 0 0
VWLON wlon 0 {vdd}
VIN in 0 0

XHOLD in hold bl wloff vdd vgnd vss halfinv
XREAD in read bl wlon vdd vgnd vss halfinv

.control
set num_threads=1
set wr_singlescale
dc vin 0 $&supply 1m
wrdata vtc.txt v(hold) v(read)
.endc
