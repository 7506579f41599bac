.csparam supply={vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VGND vgnd 0 0
VBL bl 0 {vdd}
VWLON wlon 0 {vdd}
VWLOFF wloff 0 0
VS s 0 0
ESV sv 0 s 0 {vdd}

XHOLD sv wloff bl vdd vgnd vss butterfly
XREAD sv wlon bl vdd vgnd vss butterfly

.control
set num_threads=1
dc vs -1 1 2m
let hold = min(vecmax(v(xhold.counted)), vecmax(-v(xhold.counted)))
let read = min(vecmax(v(xread.counted)), vecmax(-v(xread.counted)))
let hold_mv = hold*1e3
let read_mv = read*1e3
echo "snm.hold_mv = $&hold_mv"
echo "snm.read_mv = $&read_mv"
.endc
